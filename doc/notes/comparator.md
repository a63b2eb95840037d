# Comparator

The comparator is a StrongARM latch with a pMOS input pair, because its inputs sit at 0.30 V and 0.45 V. It is followed by matched output inverters, a NAND SR latch and an output inverter. A 10 pF MIM capacitor from VTGT to VSS inside the block absorbs the kickback of the strobe, so the target may be driven through up to 1 kOhm. The cell is `cells/comparator.spice`.

| pin | direction | description |
|---|---|---|
| VIN | analog in | the voltage under test (OUTA) |
| VTGT | analog in | the target, 10 pF to VSS inside the block |
| CLK | digital in | strobe, high for one decision |
| DEC | digital out | 1 when VIN > VTGT at the last strobe |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

While CLK is low the tail is off and reset nMOS devices hold the internal nodes and both latch outputs at VSS. The SR latch keeps the last decision. When CLK rises, a three-inverter buffer pulls the tail gate low, and the input pair charges its two drain nodes. The side whose gate is lower charges faster, and once the drains pass the pMOS threshold the cross-coupled pair regenerates. outp ends high when VIN > VTGT and sets the latch, so DEC rises. The latch holds DEC through the reset that follows, until the next strobe decides.

The tail is a weak device (W = 0.5 um, L = 4 um) that gives about 4 uA, so the input pair integrates near gm/ID 20. A high gm/ID gives the integration more gain, which divides the offset of the latch devices. The input devices are 16 um by 2 um in two 8 um fingers (the PSP model holds to 10 um a finger), which gives 0.55 mV of offset sigma from VT alone with the kit's 2.2 mV um. The rest of the offset comes from the latch devices (4 um2 pMOS, 6 um2 nMOS with 3.9 mV um).

Each StrongARM output drives one small inverter, whatever the stored decision. Without them the SR latch loads outp and outn differently in its two states and kicks back into them when it flips (doc/notes/comparator-latch-memory.md).

## Driving CLK and reading DEC

- Drive CLK with a CMOS logic level, one high pulse per decision. A 250 ns pulse is about four times the slowest delay we measured.
- Register DEC at or after the falling edge of the strobe (250 ns after the rising edge). DEC is valid 100 ns after the rising edge of CLK and holds until the next strobe resolves, about 50 ns after its rising edge.
- DEC is undefined until the first strobe after power-up, because the SR latch may come up in either state or between them.
- Any idle time between strobes is allowed. The offset search of the testbench starts every decision from an operating point, which is the longest idle case.

## Testbench

`benches/comparator.sp` drives VIN from a real buffer and feedback network, wired as channel A, with the fixed 10 pF column line on its output. A bench current into the bus stands for the ladder and is rescaled from a first operating point so that VIN sits at 0.30 V in the high range and 0.45 V in the low range. A plain R and C on the bus stand for the ladder's admittance at the search's nominal code (code 48 high, code 64 low, from an AC run of the present ladder at tt). VTGT is VIN's operating point plus a step source, through 1 kOhm onto the comparator's own 10 pF. Each input therefore recovers from the kick through its own source, as in the calibration. CLK comes through 200 Ohm with 5 ns edges, one 250 ns strobe every microsecond, and DEC drives a 5 fF logic input. After a warm-up strobe, 8 decisions run at each common mode with VIN - VTGT of +1, -1, +2, -2, +10, -10, +100 and -100 mV, so each decision flips DEC. DEC is read 100 ns after each rising edge and again 5 ns before the next one. The comparator has its own supply source.

| figure | meaning |
|---|---|
| vin_low_v, vin_high_v | VIN at the operating point of each common mode |
| decision_errors | wrong or unheld decisions of the 16 |
| gross_errors | wrong decisions at 10 mV and 100 mV, which no offset should turn |
| delay_ns | worst CLK to DEC delay (both at VDD/2) over the decisions that flip DEC |
| kick_mv | worst excursion of VIN - VTGT during a strobe, from its value at the rising edge |
| kick_vin_mv, kick_vtgt_mv | the same for VIN and for VTGT alone |
| input_error_mv | worst difference between VIN - VTGT 10 ns before a strobe and the step applied |
| i_avg_ua | average comparator supply current over 7 strobes, mean of both common modes |
| offset_low_mv, offset_high_mv | VIN - VTGT at which the decision turns at 0.30 V and 0.45 V, by an eight-step bisection over +-8 mV (62.5 uV resolution), one strobe from an operating point per step |
| search_failures | bisection steps whose decision could not be read, which must be 0 |

The offsets include the kickback imbalance between the two sources as well as the device offset. Note that in a mismatch run the +-1 mV and +-2 mV decisions may be wrong where the offset exceeds them, so only gross_errors must be 0 in every sample. An offset beyond the search range reads as +-7.97 mV.

## Results

Schematic with estimated wire loads, from `signoff sim benches/sweeps.toml comparator --corner tt --samples 0 -j 1`, input pair in two fingers.

| figure | tt |
|---|---|
| decision_errors | 0 |
| delay_ns | 51.2 |
| kick_mv (VIN - VTGT) | 0.92 |
| kick_vin_mv | 1.69 |
| kick_vtgt_mv | 1.84 |
| input_error_mv | 0.01 |
| i_avg_ua | 0.67 |
| offset without mismatch, 0.30 V | -0.16 mV |
| offset without mismatch, 0.45 V | -0.09 mV |

The first bench drove both inputs through the same 1 kOhm and 10 pF, and gave these figures, kept for comparison (schematic, single input finger, `--samples 20 -j 2` at tt for the mismatch rows):

| figure | tt | slow | fast | fast at 1.08 V |
|---|---|---|---|---|
| decision_errors | 0 | 0 | 0 | 0 |
| delay_ns | 52.3 | 66.0 | 52.7 | 71.2 |
| kick_mv (VTGT alone) | 1.67 | 1.20 | 2.13 | 1.45 |
| i_avg_ua | 0.67 | 0.39 | 1.63 | 0.82 |
| offset without mismatch | -0.03 mV | 0.03 mV | 0.03 mV | 0.03 mV |

| over 20 samples at tt, first bench | 0.30 V | 0.45 V |
|---|---|---|
| offset sigma | 0.74 mV | 0.62 mV |
| offset range | -1.47 to 1.47 mV | -1.22 to 1.03 mV |
| gross_errors | 0 in every sample | |
| delay_ns | 51.4 to 56.4 | |

In those samples the +-1 mV and +-2 mV decisions were wrong a few times (at most 2 of 16), each one where the sample's offset exceeds the input difference.

The new bench has not been run at the slow and fast corners or with mismatch.
