import os
import subprocess
import sys
from pathlib import Path

codes = Path(os.environ["SIGNOFF_DIR"]) / "dnl_codes.txt"
if not codes.is_file():
    sys.exit(f"error: {codes} was not written")

result = subprocess.run([sys.executable, "-m", "mistrim.linearity", str(codes), "--bits", "8"],
                        capture_output=True, text=True)
sys.stdout.write(result.stdout)
sys.stderr.write(result.stderr)
sys.exit(result.returncode)
