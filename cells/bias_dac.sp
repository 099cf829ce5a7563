* bias_dac: reference mirror, 6-bit trim DAC and the eight cell bias outputs
.subckt bias_dac IREF D0 D1 D2 D3 D4 D5 IB1 IB2 IB3 IB4 ID1 ID2 ID3 ID4 IBUF VDD VSS K=26

* reference diode
* The unit is one 7 um finger: narrower fingers fall in other model bins once fingered.
* N0 is 2(K+32) units, so Iu follows K and I(32) stays near IREF/2.
XNCR IREF IREF RN0 VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN0 RN0 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w={14*(K+32)} l=4 nf={2*(K+32)} ad={4.06*(K+32)} as={4.06*(K+32)} pd={29.16*(K+32)} ps={29.16*(K+32)}

* buffer bias, a 1:1 copy of IREF
XNCB IBUF IREF RBUF VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNBUF RBUF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w={14*(K+32)} l=4 nf={2*(K+32)} ad={4.06*(K+32)} as={4.06*(K+32)} pd={29.16*(K+32)} ps={29.16*(K+32)}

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

* bit 5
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

* outputs
XCIB1 IB1 NCB XIB1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIB1 XIB1 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIB2 IB2 NCB XIB2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIB2 XIB2 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIB3 IB3 NCB XIB3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIB3 XIB3 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIB4 IB4 NCB XIB4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIB4 XIB4 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCID1 ID1 NCB XID1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBID1 XID1 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCID2 ID2 NCB XID2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBID2 XID2 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCID3 ID3 NCB XID3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBID3 XID3 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCID4 ID4 NCB XID4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBID4 XID4 NREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads
Cw_IREF IREF VSS 5f
Cw_SUM SUM VSS 4f
Cw_SUMLO SUMLO VSS 4f
Cw_NREF NREF VSS 8f
Cw_NCB NCB VSS 8f
.ends bias_dac
