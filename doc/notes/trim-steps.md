# Trim steps from unit fingers

The four-bit trim was drawn as one device a bit, 0.25 to 2 um wide at L = 4 um, beside an 8 um reference finger. The narrow devices delivered far less than their drawn share: the fit of the mirror's block runs gave bit weights of 0.80, 1.41, 2.74 and 5.81 steps at tt and 0.46, 1.01, 2.25 and 5.20 at slow, against 1, 2, 4 and 8. The trim ran out at fast (searches ending at 14 to 15 over 20 seeds).

The trim now has five bits, I_T = IREF (48 + T)/64, and every share is built from one unit finger of 2 um by 4 um. The fixed share and the two upper bits are unit fingers in parallel, the three lower bits are two, four and eight units in series, and the reference diode has the same 2 um fingers.

A first cut with plain stacks still missed. Stacked units delivered 3 % (two), 5 % (four) and 6 % (eight) less than their count, so the step from 7 to 8 and from 15 to 16 came out 1.26 to 1.35 steps (scratch operating points of the mirror alone, outputs on fixed sources, codes 0 to 31). The stacks were widened to 2.06, 2.105 and 2.135 um, tuned at tt. Every step then lies within 0.04 of a step at tt and fast and within 0.12 at slow, against the quarter step allowed.

The reset code is 10 (58/64 drawn). With the old narrow bits the reset code 4 delivered less than drawn, and code 12 of the new trim would have given 8 % more ladder current at slow, putting untrimmed code 255 within 0.1 V of VDD there. Code 10 gives 2 % more than the old reset at tt, 5 % more at slow and 1 % less at fast.
