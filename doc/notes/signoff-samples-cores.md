# Mismatch runs took every core

`signoff sim ... --samples 20` started eight ngspice runs at once. Give it `-j 2` on this shared machine, which keeps the 20-sample comparator run at about 5 minutes.
