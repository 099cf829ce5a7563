* bias_dac: reference mirror, 6-bit trim DAC, sixteen cell bias outputs and two buffer biases
.subckt bias_dac IREF D0 D1 D2 D3 D4 D5 IBI1 IBI2 IBI3 IBI4 IDI1 IDI2 IDI3 IDI4
+ IBQ1 IBQ2 IBQ3 IBQ4 IDQ1 IDQ2 IDQ3 IDQ4 IBUFI IBUFQ VDD VSS K=26

* reference diode
* The unit is one 7 um finger: narrower fingers fall in other model bins once fingered.
* N0 is 2(K+32) units, so Iu follows K and I(32) stays near IREF/2.
XNCR IREF IREF RN0 VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN0 RN0 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w={14*(K+32)} l=4 nf={2*(K+32)} ad={4.06*(K+32)} as={4.06*(K+32)} pd={29.16*(K+32)} ps={29.16*(K+32)}

* buffer biases, 1:1 copies of IREF, one a path
XNCBI IBUFI IREF RBUFI VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNBUFI RBUFI IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w={14*(K+32)} l=4 nf={2*(K+32)} ad={4.06*(K+32)} as={4.06*(K+32)} pd={29.16*(K+32)} ps={29.16*(K+32)}
XNCBQ IBUFQ IREF RBUFQ VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNBUFQ RBUFQ IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w={14*(K+32)} l=4 nf={2*(K+32)} ad={4.06*(K+32)} as={4.06*(K+32)} pd={29.16*(K+32)} ps={29.16*(K+32)}

* DAC cascode
* Native devices with the gate on IREF hold N0, the buffer copy and the units at
* about 0.25 to 0.35 V VDS at every corner, so they match without a bias branch.
XNCD SUM IREF SUMLO VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58

* always-on offset, K units
* Iu 86 nA, 12.3 nA/um, weak inversion, tt
* K = 26 once the fold's common gate followed ngate: the step at ss_cold and the span at ff_hot then
* both hold, with about half a percent to spare on each.
* L 4 for every unit: at L 2 the cascode's falling VDS over the code made the lowest steps 2 % larger
* K is a whole number of units here; a half-width finger beside them would give K + 0.5
XUK SUMLO IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w={7*K} l=4 nf={K} ad={2.03*K} as={2.03*K} pd={14.58*K} ps={14.58*K}

* switched binary units
* bit 0
XU0_0 BIT0 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS0 SUMLO D0 BIT0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
XU1_0 BIT1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU1_1 BIT1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS1 SUMLO D1 BIT1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
XU2_0 BIT2 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2_1 BIT2 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2_2 BIT2 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2_3 BIT2 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS2 SUMLO D2 BIT2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
XU3_0 BIT3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3_1 BIT3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3_2 BIT3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3_3 BIT3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3_4 BIT3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3_5 BIT3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3_6 BIT3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3_7 BIT3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS3 SUMLO D3 BIT3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4
XU4_0 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_1 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_2 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_3 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_4 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_5 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_6 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_7 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_8 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_9 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_10 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_11 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_12 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_13 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_14 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4_15 BIT4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS4 SUMLO D4 BIT4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 5, one and a half units over binary
* The span at ff_hot sits at the row's 35 %, and code 0's step at ss_cold near the row's 3 %, so K cannot
* move. With a REF that stays low to 3 MHz the span fell to 34.93 % and a thirty-third unit took it to
* 35.15 %; the fold sources that keep their room at 85 C then took 0.14 % off it again (tune bench,
* schematic). A half-width thirty-fourth unit lifts code 63 by another 0.4 % of current: the narrower finger
* carries less per um, about 0.39 of a unit (dac bench at tt, step error 10.9 % of a unit at code 32), where
* the trim counts 0.5. The jump from code 31 to 32 reads 2.6 % of cutoff at ss_cold (tune bench).
XU5_0 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_1 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_2 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_3 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_4 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_5 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_6 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_7 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_8 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_9 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_10 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_11 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_12 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_13 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_14 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_15 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_16 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_17 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_18 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_19 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_20 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_21 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_22 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_23 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_24 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_25 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_26 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_27 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_28 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_29 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_30 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_31 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_32 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5_33 BIT5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58
XS5 SUMLO D5 BIT5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold to the output side
* P2 is 0.96 of P1 to land I(32) at 5.0 uA, tt. L 4 keeps the VDS error flat over the code.
XP1 SUM SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP2 NREF SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=38.5 l=4 ad=11.17 as=11.17 pd=77.58 ps=77.58
XP3 NCB SUM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate bias, regular VT for a higher VGS
* It runs at I(code)/4 so the output VDS tracks the code.
XNV NCB NCB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output reference
* gm/ID 18 at L 2, 0.31 uA/um at code 32, tt
XC0 NREF NCB X0 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XB0 X0 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* outputs, the I path's and then the Q path's
XCIBI1 IBI1 NCB XIBI1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIBI1 XIBI1 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIBI2 IBI2 NCB XIBI2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIBI2 XIBI2 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIBI3 IBI3 NCB XIBI3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIBI3 XIBI3 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIBI4 IBI4 NCB XIBI4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIBI4 XIBI4 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIDI1 IDI1 NCB XIDI1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIDI1 XIDI1 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIDI2 IDI2 NCB XIDI2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIDI2 XIDI2 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIDI3 IDI3 NCB XIDI3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIDI3 XIDI3 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIDI4 IDI4 NCB XIDI4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIDI4 XIDI4 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIBQ1 IBQ1 NCB XIBQ1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIBQ1 XIBQ1 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIBQ2 IBQ2 NCB XIBQ2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIBQ2 XIBQ2 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIBQ3 IBQ3 NCB XIBQ3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIBQ3 XIBQ3 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIBQ4 IBQ4 NCB XIBQ4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIBQ4 XIBQ4 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIDQ1 IDQ1 NCB XIDQ1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIDQ1 XIDQ1 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIDQ2 IDQ2 NCB XIDQ2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIDQ2 XIDQ2 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIDQ3 IDQ3 NCB XIDQ3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIDQ3 XIDQ3 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIDQ4 IDQ4 NCB XIDQ4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIDQ4 XIDQ4 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads; NREF and NCB run to both ladders
Cw_IREF IREF VSS 5f
Cw_SUM SUM VSS 4f
Cw_SUMLO SUMLO VSS 4f
Cw_NREF NREF VSS 14f
Cw_NCB NCB VSS 14f
.ends bias_dac
