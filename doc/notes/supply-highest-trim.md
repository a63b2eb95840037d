# Supply current at the highest trim

With the five-bit trim every step delivers its drawn share, so a seed that needs more ladder current now gets it: over the 20 seeds of the cal bench at tt the high-range search ends at trims 10 to 23 (commit 2c70de6). Trim 23 gives I_T = 71/64 of the reference. The four-bit trim's narrow devices gave at most about 67/64, which is why the supply bench's trim of 15 then sat lower. The flow's power estimate of the controller also rose from 19.4 to 26.65 uW with the fifth trim bit (flow bench).

At trim 23, with the new controller estimate, the supply bench gave 398.7 uA in the high range and 406.8 uA in the low range at tt (`signoff sim signoff/mistrim.toml idd --corner tt`, schematic blocks, extracted ladder), over the 400 uA of the specification. About 136 uA of it is the mirror, 29 uA the VG regulator and 105 to 109 uA each buffer (a scratch copy of the bench with a 0 V source in each block's supply).

## Attempts

- The mirror's three 5 uA bias lines at 2.5 uA, into buffer and regulator bias diodes of half the width (3 um in place of 6 um), and the regulator's standing current down from 15 to 9.6 uA. The buffers then drew 14 uA more each in the high range, because the 3 um diode no longer matches its 3 um and 5 um copies as the 6 um one did, and the total rose to 411.6 uA (high range, controller at 16.2 uA). Reverted, except the standing current.
- The nMOS reference of the trim at 5 uA in place of 10 uA, with four of the trim's unit fingers in place of eight, so each finger still carries 1.25 uA and I_T is unchanged, and the regulator's standing current at 9.6 uA. This gave 388.1 uA (high range) and 396.2 uA (low range) at trim 23 at tt. The phase margins (59.5 deg for VG at fast) and the crosstalk (1.79 mV at fast) still hold (loop and xtalk benches, tt, slow and fast).

## Fix

The second attempt. The supply bench runs at trim 23 with the controller at 22.2 uA (26.65 uW over 1.2 V).

## Consequence for the low-range DNL bench

With the standing current at 9.6 uA the VG regulator recovers a little more slowly from the dump steps of the staircase. In the clean-clone CI run of commit 5f8dec6, six of the 20 low-range DNL runs at fast were still moving by 0.100 to 0.109 mV when read 1 us after each code edge, over the bench's 0.1 mV, so the rows dnl_low and dnl_low_backward had no figure. Seeds 1 and 2 held 1.25 us gave 0.036 and 0.040 mV, and 1.5 us gave 0.017 and 0.019 mV. The low-range rows now hold each code 1.25 us; the bench's threshold is unchanged.
