* gridos_ndbb: NMOS-only body bias for the core p-wells
.subckt gridos_ndbb VDDL VSS ENLB VBN

* Three stages whose native terms cancel: the native follower moves Z by the native shift
* over n, and each zero-VGS native load multiplies by 1/(n-1), so with one native width the
* native terms sum to about zero at every corner. What is left is XP3's 01v8 shift times the
* last stage's gain, about 3.4 times the timing NMOS's own shift.
* Stages 1 and 2 return to ENLB: with ENLB high they float to VDDL and XP3 holds VBN at VSS.
* Written in the fingers the layout draws (none over 8 um, one instance a finger): the kit's
* 01v8 model bins by finger width, so a wide device and its fingers differ by up to 12%.
* Junction areas as drawn: shared strips 0.21 um, end strips 0.42 um.

* stage 1
* 32 in series: Z near 0.27 V at 7 nA
XN1_1 VDDL VDDL n1_1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.3276 ps=1.2 pd=2.4
XN1_2 n1_1 VDDL n1_2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_3 n1_2 VDDL n1_3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_4 n1_3 VDDL n1_4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_5 n1_4 VDDL n1_5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_6 n1_5 VDDL n1_6 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_7 n1_6 VDDL n1_7 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_8 n1_7 VDDL n1_8 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_9 n1_8 VDDL n1_9 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_10 n1_9 VDDL n1_10 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_11 n1_10 VDDL n1_11 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_12 n1_11 VDDL n1_12 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_13 n1_12 VDDL n1_13 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_14 n1_13 VDDL n1_14 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_15 n1_14 VDDL n1_15 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_16 n1_15 VDDL n1_16 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_17 n1_16 VDDL n1_17 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_18 n1_17 VDDL n1_18 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_19 n1_18 VDDL n1_19 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_20 n1_19 VDDL n1_20 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_21 n1_20 VDDL n1_21 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_22 n1_21 VDDL n1_22 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_23 n1_22 VDDL n1_23 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_24 n1_23 VDDL n1_24 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_25 n1_24 VDDL n1_25 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_26 n1_25 VDDL n1_26 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_27 n1_26 VDDL n1_27 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_28 n1_27 VDDL n1_28 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_29 n1_28 VDDL n1_29 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_30 n1_29 VDDL n1_30 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_31 n1_30 VDDL n1_31 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN1_32 n1_31 VDDL Z VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.3276 ad=0.1638 ps=2.4 pd=1.2
* long sink, shifts as the timing NMOS; 2 fingers
XP1_1 Z VDDL ENLB VSS sky130_fd_pr__nfet_01v8 w=7.67 l=4.815 as=1.611 ad=1.611 ps=8.09 pd=8.09
XP1_2 Z VDDL ENLB VSS sky130_fd_pr__nfet_01v8 w=7.67 l=4.815 as=1.611 ad=1.611 ps=8.09 pd=8.09

* stage 2
* L trims the chain's 01v8 balance; 3 fingers
XP2_1 Z2 Z ENLB VSS sky130_fd_pr__nfet_01v8 w=6.82 l=0.63 as=1.432 ad=1.432 ps=7.24 pd=7.24
XP2_2 Z2 Z ENLB VSS sky130_fd_pr__nfet_01v8 w=6.82 l=0.63 as=1.432 ad=1.432 ps=7.24 pd=7.24
XP2_3 Z2 Z ENLB VSS sky130_fd_pr__nfet_01v8 w=6.82 l=0.63 as=1.432 ad=1.432 ps=7.24 pd=7.24
* zero-VGS load, 24 in series: Z2 near 0.24 V
XN2_1 VDDL Z2 n2_1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.3276 ps=1.2 pd=2.4
XN2_2 n2_1 Z2 n2_2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_3 n2_2 Z2 n2_3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_4 n2_3 Z2 n2_4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_5 n2_4 Z2 n2_5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_6 n2_5 Z2 n2_6 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_7 n2_6 Z2 n2_7 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_8 n2_7 Z2 n2_8 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_9 n2_8 Z2 n2_9 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_10 n2_9 Z2 n2_10 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_11 n2_10 Z2 n2_11 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_12 n2_11 Z2 n2_12 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_13 n2_12 Z2 n2_13 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_14 n2_13 Z2 n2_14 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_15 n2_14 Z2 n2_15 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_16 n2_15 Z2 n2_16 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_17 n2_16 Z2 n2_17 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_18 n2_17 Z2 n2_18 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_19 n2_18 Z2 n2_19 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_20 n2_19 Z2 n2_20 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_21 n2_20 Z2 n2_21 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_22 n2_21 Z2 n2_22 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_23 n2_22 Z2 n2_23 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.1638 ad=0.1638 ps=1.2 pd=1.2
XN2_24 n2_23 Z2 Z2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.78 l=0.9 as=0.3276 ad=0.1638 ps=2.4 pd=1.2

* stage 3, well driver
* wide: holds VBN at 76 mV at sf; 32 fingers of 7.17 and L set its 01v8 shift
XP3_1 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_2 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_3 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_4 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_5 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_6 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_7 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_8 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_9 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_10 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_11 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_12 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_13 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_14 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_15 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_16 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_17 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_18 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_19 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_20 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_21 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_22 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_23 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_24 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_25 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_26 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_27 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_28 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_29 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_30 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_31 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
XP3_32 VBN Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=7.17 l=0.635 as=1.506 ad=1.506 ps=7.59 pd=7.59
* zero-VGS load, 8 in series: carries the forward well junctions at fs;
* its current at VBN = 0 is the disabled leakage
XN3_1 VDDL VBN n3_1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.725 l=0.9 as=0.1522 ad=0.3045 ps=1.145 pd=2.29
XN3_2 n3_1 VBN n3_2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.725 l=0.9 as=0.1522 ad=0.1522 ps=1.145 pd=1.145
XN3_3 n3_2 VBN n3_3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.725 l=0.9 as=0.1522 ad=0.1522 ps=1.145 pd=1.145
XN3_4 n3_3 VBN n3_4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.725 l=0.9 as=0.1522 ad=0.1522 ps=1.145 pd=1.145
XN3_5 n3_4 VBN n3_5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.725 l=0.9 as=0.1522 ad=0.1522 ps=1.145 pd=1.145
XN3_6 n3_5 VBN n3_6 VSS sky130_fd_pr__nfet_03v3_nvt w=0.725 l=0.9 as=0.1522 ad=0.1522 ps=1.145 pd=1.145
XN3_7 n3_6 VBN n3_7 VSS sky130_fd_pr__nfet_03v3_nvt w=0.725 l=0.9 as=0.1522 ad=0.1522 ps=1.145 pd=1.145
XN3_8 n3_7 VBN VBN VSS sky130_fd_pr__nfet_03v3_nvt w=0.725 l=0.9 as=0.3045 ad=0.1522 ps=2.29 pd=1.145
.ends gridos_ndbb
