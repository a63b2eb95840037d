# Worst-code tests tripped on rounding ties

Several synthetic ramps have two codes with the same |DNL| (a bump in INL gives +x and -x on adjacent codes) or a plateau of equal INL. The ramps are written with nine decimals of a volt, so the equal values differ by about 1e-7 LSB and the reported code depended on rounding, not on the extraction. The tests now accept any code of such a tie. The cases that check unequal values in both orders still tell them apart, because the larger error sits near code 50 in one and near code 200 in the other.
