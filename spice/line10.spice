* line10: ten-section lumped 50 ohm line that collects the tap currents

* Each section is a T of L/2, C, L/2, so the line ends in half inductors and
* both ends look like 50 ohm. The kit has no inductor model, so each L is
* ideal with a series resistor for a Q of 15 at 5 GHz.
* C is the section capacitance: the tap's own (cascode drains and wiring,
* measured on switched_source at typical) topped up by a MIM capacitor.
* The idle tap at typical is 103 fF of devices and 20 fF of wiring, so the
* 6.1 um square MIM (57 fF) makes the 180 fF section.

.subckt line10 FAR T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 OUT VTERM VSS
.param csection=180f
.param lsection={2500 * csection}
.param rsection={2 * 3.14159265 * 5e9 * lsection / 15}
.param mim_w=6.1u
.param mim_l=6.1u

* far termination, rppd for its low temperature coefficient
* (50 ohm at typical: 7 ohm of heads and 43 ohm of body)
XRFAR FAR VTERM VSS rppd w=10u l=1.655u b=0 m=1

* half sections at the ends
LFAR FAR nfar {lsection / 2}
RFAR nfar T1 {rsection / 2}
LOUT T10 nout {lsection / 2}
ROUT nout OUT {rsection / 2}

* whole sections between taps
L1 T1 n1 {lsection}
R1 n1 T2 {rsection}
L2 T2 n2 {lsection}
R2 n2 T3 {rsection}
L3 T3 n3 {lsection}
R3 n3 T4 {rsection}
L4 T4 n4 {lsection}
R4 n4 T5 {rsection}
L5 T5 n5 {lsection}
R5 n5 T6 {rsection}
L6 T6 n6 {lsection}
R6 n6 T7 {rsection}
L7 T7 n7 {lsection}
R7 n7 T8 {rsection}
L8 T8 n8 {lsection}
R8 n8 T9 {rsection}
L9 T9 n9 {lsection}
R9 n9 T10 {rsection}

* top-up capacitors
XC1 T1 VSS cap_cmim w={mim_w} l={mim_l} m=1
XC2 T2 VSS cap_cmim w={mim_w} l={mim_l} m=1
XC3 T3 VSS cap_cmim w={mim_w} l={mim_l} m=1
XC4 T4 VSS cap_cmim w={mim_w} l={mim_l} m=1
XC5 T5 VSS cap_cmim w={mim_w} l={mim_l} m=1
XC6 T6 VSS cap_cmim w={mim_w} l={mim_l} m=1
XC7 T7 VSS cap_cmim w={mim_w} l={mim_l} m=1
XC8 T8 VSS cap_cmim w={mim_w} l={mim_l} m=1
XC9 T9 VSS cap_cmim w={mim_w} l={mim_l} m=1
XC10 T10 VSS cap_cmim w={mim_w} l={mim_l} m=1
.ends line10
