* behavioural stand-in for the bias leaf, used only while the loop is brought up
.subckt bias VDD VSS EN VBN VBP VREF
bref VREF VSS v = v(EN,VSS) > 0.9 ? 0.75 : 0
bbn VBN VSS v = v(EN,VSS) > 0.9 ? 0.6 : 0
bbp VBP VSS v = v(EN,VSS) > 0.9 ? v(VDD,VSS) - 0.7 : v(VDD,VSS)
.ends bias
