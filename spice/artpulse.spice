* artpulse: the transmitter, the drawn core and the line outside it

.subckt artpulse VDD VSS VTERM TRIG DATA MODE GATE PD EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 POL1 POL2 POL3 POL4 POL5 POL6 POL7 POL8 POL9 POL10 IREF VTUNE VPPM OUT
xcore VDD VSS TRIG DATA MODE GATE PD EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 POL1 POL2 POL3 POL4 POL5 POL6 POL7 POL8 POL9 POL10 IREF VTUNE VPPM
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 artpulse_core
xline far t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 OUT VTERM VSS line10
.ends artpulse

* The core: its blocks joined with estimated wire loads, the sources' outputs
* at T1 to T10
.subckt artpulse_core VDD VSS TRIG DATA MODE GATE PD EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 POL1 POL2 POL3 POL4 POL5 POL6 POL7 POL8 POL9 POL10 IREF VTUNE VPPM
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10

* trigger path
xsplit TRIG DATA MODE GATE PD VPPM tout VDD VSS ppm_splitter
xdelay tout VTUNE PD tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 vbnd vbpd VDD VSS delay_line

* taps
ximp1 tap1 EN1 POL1 PD vbnd vbpd pg1 ng1 VDD VSS impulse_gen
ximp2 tap2 EN2 POL2 PD vbnd vbpd pg2 ng2 VDD VSS impulse_gen
ximp3 tap3 EN3 POL3 PD vbnd vbpd pg3 ng3 VDD VSS impulse_gen
ximp4 tap4 EN4 POL4 PD vbnd vbpd pg4 ng4 VDD VSS impulse_gen
ximp5 tap5 EN5 POL5 PD vbnd vbpd pg5 ng5 VDD VSS impulse_gen
ximp6 tap6 EN6 POL6 PD vbnd vbpd pg6 ng6 VDD VSS impulse_gen
ximp7 tap7 EN7 POL7 PD vbnd vbpd pg7 ng7 VDD VSS impulse_gen
ximp8 tap8 EN8 POL8 PD vbnd vbpd pg8 ng8 VDD VSS impulse_gen
ximp9 tap9 EN9 POL9 PD vbnd vbpd pg9 ng9 VDD VSS impulse_gen
ximp10 tap10 EN10 POL10 PD vbnd vbpd pg10 ng10 VDD VSS impulse_gen
xsrc1 pg1 ng1 vbp vbpc vbn vbnc t1 VDD VSS switched_source
xsrc2 pg2 ng2 vbp vbpc vbn vbnc t2 VDD VSS switched_source
xsrc3 pg3 ng3 vbp vbpc vbn vbnc t3 VDD VSS switched_source
xsrc4 pg4 ng4 vbp vbpc vbn vbnc t4 VDD VSS switched_source
xsrc5 pg5 ng5 vbp vbpc vbn vbnc t5 VDD VSS switched_source
xsrc6 pg6 ng6 vbp vbpc vbn vbnc t6 VDD VSS switched_source
xsrc7 pg7 ng7 vbp vbpc vbn vbnc t7 VDD VSS switched_source
xsrc8 pg8 ng8 vbp vbpc vbn vbnc t8 VDD VSS switched_source
xsrc9 pg9 ng9 vbp vbpc vbn vbnc t9 VDD VSS switched_source
xsrc10 pg10 ng10 vbp vbpc vbn vbnc t10 VDD VSS switched_source

* bias
xbias IREF PD vbn vbnc vbp vbpc VDD VSS bias_mirror

* wire loads
* Estimated from the floor plan: the delay line runs along the line with a
* 30 um tap pitch, the bias rails and tuned bias span all ten taps (about 300 um
* at 0.2 fF/um), and each tap to its impulse generator and source is short.
* The drawn delay line brings its own tap wiring, extracted.
xwtout tout VSS cparasitic c=15f
xwt1 t1 VSS cparasitic c=20f
xwt2 t2 VSS cparasitic c=20f
xwt3 t3 VSS cparasitic c=20f
xwt4 t4 VSS cparasitic c=20f
xwt5 t5 VSS cparasitic c=20f
xwt6 t6 VSS cparasitic c=20f
xwt7 t7 VSS cparasitic c=20f
xwt8 t8 VSS cparasitic c=20f
xwt9 t9 VSS cparasitic c=20f
xwt10 t10 VSS cparasitic c=20f
xwvbnd vbnd VSS cparasitic c=60f
xwvbpd vbpd VSS cparasitic c=60f
xwvbn vbn VSS cparasitic c=60f
xwvbnc vbnc VSS cparasitic c=60f
xwvbp vbp VSS cparasitic c=60f
xwvbpc vbpc VSS cparasitic c=60f
xwpg1 pg1 VSS cparasitic c=8f
xwng1 ng1 VSS cparasitic c=8f
xwpg2 pg2 VSS cparasitic c=8f
xwng2 ng2 VSS cparasitic c=8f
xwpg3 pg3 VSS cparasitic c=8f
xwng3 ng3 VSS cparasitic c=8f
xwpg4 pg4 VSS cparasitic c=8f
xwng4 ng4 VSS cparasitic c=8f
xwpg5 pg5 VSS cparasitic c=8f
xwng5 ng5 VSS cparasitic c=8f
xwpg6 pg6 VSS cparasitic c=8f
xwng6 ng6 VSS cparasitic c=8f
xwpg7 pg7 VSS cparasitic c=8f
xwng7 ng7 VSS cparasitic c=8f
xwpg8 pg8 VSS cparasitic c=8f
xwng8 ng8 VSS cparasitic c=8f
xwpg9 pg9 VSS cparasitic c=8f
xwng9 ng9 VSS cparasitic c=8f
xwpg10 pg10 VSS cparasitic c=8f
xwng10 ng10 VSS cparasitic c=8f
.ends artpulse_core
