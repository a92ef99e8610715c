* one injection path: trimmed line, injection switch and detector of one ring stage

.subckt injpath VREGR VSS IN NODE WIN INJ_EN TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ DITH[2] DITH[1] DITH[0] Q QB TRIG
xline VREGR VSS IN TRIG clk TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] DITH[2] DITH[1] DITH[0]
+ dline
xinj VREGR VSS TRIG WIN INJ_EN NODE inj_switch
xdet VREGR VSS clk NODE WIN Q QB bbpd

* line to pulse generator, about 40 um: 4 fF estimate
ctrig TRIG VSS 4f
* line to detector clock, about 40 um: 4 fF estimate
cclk clk VSS 4f
* stub joining switch drain and detector input: 3 fF estimate
cnode NODE VSS 3f
.ends
