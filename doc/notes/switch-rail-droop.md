# Switch rail droop after a code change

The first VSW rail was a 1.25 uA pMOS source from the mirror into a 3 pF capacitor, clamped by a pMOS whose gate sat on VGL. At tt VSW wanted to sit above VDD, so the source ran in triode with about 30 mV across it and could hardly recharge the rail.

At the major carry the drivers take about 0.3 pC from VSW to raise the switch gates, and VSW fell by 74 mV. It recovered over more than 500 ns. While it recovered, the displacement current of every gate on VSW (dummies, switches and the twins' short devices) flowed into the ladder and onto the bus. Code 128 was read 1.9 mV low, the largest DNL at tt was 0.63 LSB, and the output still moved by up to 0.27 mV in the last 100 ns of a 0.5 us hold (dnl bench and a scratch transient of the same deck, tt, schematic).

## Fix

VSW now comes from a flipped voltage follower in the ladder cell. The clamp pMOS (gate on VGL, source on VSW) feeds its drain current into 400 kOhm of rhigh, and that node drives the gate of a pMOS pass device from VDD. When VSW droops the clamp current falls, the pass gate drops and the pass device recharges the rail with hundreds of uA. Where VGL plus the clamp's VGS is above VDD the clamp turns off, the pass gate falls to VSS and VSW sits at VDD. The decoupling capacitor is 5 pF.

After the change VSW recovered from the major carry within 50 ns, and the whole-circuit DNL at tt with no mismatch fell to 0.069 LSB (same scratch transient and dnl bench, tt, schematic).
