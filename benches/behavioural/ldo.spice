* behavioural stand-in for the ldo leaf, used only while the loop is brought up
.subckt ldo VDD VSS EN VREF VBN VOUT RDY
bset set VSS v = v(EN,VSS) > 0.9 ? min(2 * v(VREF,VSS), v(VDD,VSS) - 0.15) : 0
rout set VOUT 0.5
cout VOUT VSS 200p
brdy RDY VSS v = v(EN,VSS) > 0.9 ? v(VDD,VSS) : 0
.ends ldo
