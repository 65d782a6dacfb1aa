v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* gotrim_dac.sch       five-bit cascode pfet bias current DAC
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {reference, self-biased wide-swing cascode} -80 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR1 L=0.25 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 20 0 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {two units for IREF} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MR2 L=0.15 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l8 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 440 -30 0 1 {name=l9 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 440 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {short L, so its Vsg sits below the source} 480 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 0 0 0 {name=RB L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 1 {name=l14 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 840 30 0 1 {name=l15 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {IREF x RB adds to Vsd of the sources} 880 -60 0 0 0.2 0.2 {}
T {fixed part, ten units} -80 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MSF L=0.25 W=5.1 nf=1 mult=10 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l20 sig_type=std_logic lab=YF}
C {lab_pin.sym} 20 310 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 340 0 0 {name=l22 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 20 340 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {unit 12 uA, span for the crossings and mismatch} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 340 0 0 {name=MCF L=0.15 W=5.1 nf=1 mult=10 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 310 0 1 {name=l27 sig_type=std_logic lab=YF}
C {lab_pin.sym} 400 340 0 0 {name=l28 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 440 340 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {IDIV copy} -80 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MSD L=0.25 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l32 sig_type=std_logic lab=YD}
C {lab_pin.sym} 20 650 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 680 0 0 {name=l34 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 20 680 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {20 uA for the sensor string} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 680 0 0 {name=MCD L=0.15 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 710 0 1 {name=l38 sig_type=std_logic lab=IDIV}
C {lab_pin.sym} 440 650 0 1 {name=l39 sig_type=std_logic lab=YD}
C {lab_pin.sym} 400 680 0 0 {name=l40 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 440 680 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {bit 0} -80 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=MI1P0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l44 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 20 990 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1020 0 0 {name=l46 sig_type=std_logic lab=D0}
C {lab_pin.sym} 20 1020 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {CMOS load on the code pin} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1020 0 0 {name=MI1N0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 990 0 1 {name=l50 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 440 1050 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1020 0 0 {name=l52 sig_type=std_logic lab=D0}
C {lab_pin.sym} 440 1020 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1020 0 0 {name=MI2P0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l55 sig_type=std_logic lab=DP0}
C {lab_pin.sym} 860 990 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1020 0 0 {name=l57 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 860 1020 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1020 0 0 {name=MI2N0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 990 0 1 {name=l60 sig_type=std_logic lab=DP0}
C {lab_pin.sym} 1280 1050 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1020 0 0 {name=l62 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 1280 1020 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1020 0 0 {name=MGP0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1050 0 1 {name=l65 sig_type=std_logic lab=CG0}
C {lab_pin.sym} 1700 990 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1020 0 0 {name=l67 sig_type=std_logic lab=DP0}
C {lab_pin.sym} 1700 1020 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {cascode gate to VDD, bit clear} 1740 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1020 0 0 {name=MGN0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 990 0 1 {name=l71 sig_type=std_logic lab=CG0}
C {lab_pin.sym} 2120 1050 0 1 {name=l72 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2080 1020 0 0 {name=l73 sig_type=std_logic lab=DP0}
C {lab_pin.sym} 2120 1020 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {cascode gate to bias, bit set} 2160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=MXP0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l77 sig_type=std_logic lab=CX0}
C {lab_pin.sym} 20 1330 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1360 0 0 {name=l79 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 20 1360 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1360 0 0 {name=MXN0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l82 sig_type=std_logic lab=CX0}
C {lab_pin.sym} 440 1390 0 1 {name=l83 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 400 1360 0 0 {name=l84 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 440 1360 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1360 0 0 {name=MS0 L=0.25 W=5.1 nf=1 mult=1 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1390 0 1 {name=l87 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 860 1330 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1360 0 0 {name=l89 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 860 1360 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {1 units} 900 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1360 0 0 {name=MC0 L=0.15 W=5.1 nf=1 mult=1 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1390 0 1 {name=l93 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 1330 0 1 {name=l94 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1240 1360 0 0 {name=l95 sig_type=std_logic lab=CG0}
C {lab_pin.sym} 1280 1360 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {cascode and switch, steers to IB} 1320 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1360 0 0 {name=MX0 L=0.15 W=5.1 nf=1 mult=1 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1390 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1330 0 1 {name=l100 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1660 1360 0 0 {name=l101 sig_type=std_logic lab=CX0}
C {lab_pin.sym} 1700 1360 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {dump when clear} 1740 1300 0 0 0.2 0.2 {}
T {bit 1} -80 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MI1P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l106 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 20 1670 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1700 0 0 {name=l108 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 1700 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {CMOS load on the code pin} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1700 0 0 {name=MI1N1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1670 0 1 {name=l112 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 440 1730 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1700 0 0 {name=l114 sig_type=std_logic lab=D1}
C {lab_pin.sym} 440 1700 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1700 0 0 {name=MI2P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l117 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 860 1670 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1700 0 0 {name=l119 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 860 1700 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1700 0 0 {name=MI2N1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 1 {name=l122 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 1280 1730 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1700 0 0 {name=l124 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1280 1700 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1700 0 0 {name=MGP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1730 0 1 {name=l127 sig_type=std_logic lab=CG1}
C {lab_pin.sym} 1700 1670 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1700 0 0 {name=l129 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 1700 1700 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {cascode gate to VDD, bit clear} 1740 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1700 0 0 {name=MGN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 1 {name=l133 sig_type=std_logic lab=CG1}
C {lab_pin.sym} 2120 1730 0 1 {name=l134 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2080 1700 0 0 {name=l135 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 2120 1700 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {cascode gate to bias, bit set} 2160 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2040 0 0 {name=MXP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l139 sig_type=std_logic lab=CX1}
C {lab_pin.sym} 20 2010 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2040 0 0 {name=l141 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 20 2040 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 2040 0 0 {name=MXN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2010 0 1 {name=l144 sig_type=std_logic lab=CX1}
C {lab_pin.sym} 440 2070 0 1 {name=l145 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 400 2040 0 0 {name=l146 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 440 2040 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 2040 0 0 {name=MS1 L=0.25 W=5.1 nf=1 mult=2 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2070 0 1 {name=l149 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 860 2010 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2040 0 0 {name=l151 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 860 2040 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {2 units} 900 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2040 0 0 {name=MC1 L=0.15 W=5.1 nf=1 mult=2 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 1 {name=l155 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 2010 0 1 {name=l156 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1240 2040 0 0 {name=l157 sig_type=std_logic lab=CG1}
C {lab_pin.sym} 1280 2040 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {cascode and switch, steers to IB} 1320 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2040 0 0 {name=MX1 L=0.15 W=5.1 nf=1 mult=2 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 2010 0 1 {name=l162 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1660 2040 0 0 {name=l163 sig_type=std_logic lab=CX1}
C {lab_pin.sym} 1700 2040 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {dump when clear} 1740 1980 0 0 0.2 0.2 {}
T {bit 2} -80 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2380 0 0 {name=MI1P2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l168 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 20 2350 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2380 0 0 {name=l170 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 2380 0 1 {name=l171 sig_type=std_logic lab=VDD}
T {CMOS load on the code pin} 60 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2380 0 0 {name=MI1N2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2350 0 1 {name=l174 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 440 2410 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 2380 0 0 {name=l176 sig_type=std_logic lab=D2}
C {lab_pin.sym} 440 2380 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 2380 0 0 {name=MI2P2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2410 0 1 {name=l179 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 860 2350 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2380 0 0 {name=l181 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 860 2380 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2380 0 0 {name=MI2N2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2350 0 1 {name=l184 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 1280 2410 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 2380 0 0 {name=l186 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1280 2380 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2380 0 0 {name=MGP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2410 0 1 {name=l189 sig_type=std_logic lab=CG2}
C {lab_pin.sym} 1700 2350 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 2380 0 0 {name=l191 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 1700 2380 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {cascode gate to VDD, bit clear} 1740 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2380 0 0 {name=MGN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2350 0 1 {name=l195 sig_type=std_logic lab=CG2}
C {lab_pin.sym} 2120 2410 0 1 {name=l196 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2080 2380 0 0 {name=l197 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 2120 2380 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {cascode gate to bias, bit set} 2160 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MXP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2750 0 1 {name=l201 sig_type=std_logic lab=CX2}
C {lab_pin.sym} 20 2690 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2720 0 0 {name=l203 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 20 2720 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 2720 0 0 {name=MXN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2690 0 1 {name=l206 sig_type=std_logic lab=CX2}
C {lab_pin.sym} 440 2750 0 1 {name=l207 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 400 2720 0 0 {name=l208 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 440 2720 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 2720 0 0 {name=MS2 L=0.25 W=5.1 nf=1 mult=4 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2750 0 1 {name=l211 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 860 2690 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2720 0 0 {name=l213 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 860 2720 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {4 units} 900 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2720 0 0 {name=MC2 L=0.15 W=5.1 nf=1 mult=4 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2750 0 1 {name=l217 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 2690 0 1 {name=l218 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1240 2720 0 0 {name=l219 sig_type=std_logic lab=CG2}
C {lab_pin.sym} 1280 2720 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {cascode and switch, steers to IB} 1320 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2720 0 0 {name=MX2 L=0.15 W=5.1 nf=1 mult=4 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2750 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 2690 0 1 {name=l224 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1660 2720 0 0 {name=l225 sig_type=std_logic lab=CX2}
C {lab_pin.sym} 1700 2720 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {dump when clear} 1740 2660 0 0 0.2 0.2 {}
T {bit 3} -80 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3060 0 0 {name=MI1P3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l230 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 20 3030 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3060 0 0 {name=l232 sig_type=std_logic lab=D3}
C {lab_pin.sym} 20 3060 0 1 {name=l233 sig_type=std_logic lab=VDD}
T {CMOS load on the code pin} 60 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3060 0 0 {name=MI1N3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3030 0 1 {name=l236 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 440 3090 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 3060 0 0 {name=l238 sig_type=std_logic lab=D3}
C {lab_pin.sym} 440 3060 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 3060 0 0 {name=MI2P3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3090 0 1 {name=l241 sig_type=std_logic lab=DP3}
C {lab_pin.sym} 860 3030 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3060 0 0 {name=l243 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 860 3060 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3060 0 0 {name=MI2N3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3030 0 1 {name=l246 sig_type=std_logic lab=DP3}
C {lab_pin.sym} 1280 3090 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 3060 0 0 {name=l248 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1280 3060 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3060 0 0 {name=MGP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 1 {name=l251 sig_type=std_logic lab=CG3}
C {lab_pin.sym} 1700 3030 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 3060 0 0 {name=l253 sig_type=std_logic lab=DP3}
C {lab_pin.sym} 1700 3060 0 1 {name=l254 sig_type=std_logic lab=VDD}
T {cascode gate to VDD, bit clear} 1740 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3060 0 0 {name=MGN3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 1 {name=l257 sig_type=std_logic lab=CG3}
C {lab_pin.sym} 2120 3090 0 1 {name=l258 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2080 3060 0 0 {name=l259 sig_type=std_logic lab=DP3}
C {lab_pin.sym} 2120 3060 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {cascode gate to bias, bit set} 2160 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=MXP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3430 0 1 {name=l263 sig_type=std_logic lab=CX3}
C {lab_pin.sym} 20 3370 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3400 0 0 {name=l265 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 20 3400 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 3400 0 0 {name=MXN3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3370 0 1 {name=l268 sig_type=std_logic lab=CX3}
C {lab_pin.sym} 440 3430 0 1 {name=l269 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 400 3400 0 0 {name=l270 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 440 3400 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 3400 0 0 {name=MS3 L=0.25 W=5.1 nf=1 mult=8 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3430 0 1 {name=l273 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 860 3370 0 1 {name=l274 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3400 0 0 {name=l275 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 860 3400 0 1 {name=l276 sig_type=std_logic lab=VDD}
T {8 units} 900 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3400 0 0 {name=MC3 L=0.15 W=5.1 nf=1 mult=8 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3430 0 1 {name=l279 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 3370 0 1 {name=l280 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 1240 3400 0 0 {name=l281 sig_type=std_logic lab=CG3}
C {lab_pin.sym} 1280 3400 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {cascode and switch, steers to IB} 1320 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3400 0 0 {name=MX3 L=0.15 W=5.1 nf=1 mult=8 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3430 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 3370 0 1 {name=l286 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 1660 3400 0 0 {name=l287 sig_type=std_logic lab=CX3}
C {lab_pin.sym} 1700 3400 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {dump when clear} 1740 3340 0 0 0.2 0.2 {}
T {bit 4} -80 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3740 0 0 {name=MI1P4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l292 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 20 3710 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3740 0 0 {name=l294 sig_type=std_logic lab=D4}
C {lab_pin.sym} 20 3740 0 1 {name=l295 sig_type=std_logic lab=VDD}
T {CMOS load on the code pin} 60 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3740 0 0 {name=MI1N4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3710 0 1 {name=l298 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 440 3770 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 3740 0 0 {name=l300 sig_type=std_logic lab=D4}
C {lab_pin.sym} 440 3740 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 3740 0 0 {name=MI2P4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3770 0 1 {name=l303 sig_type=std_logic lab=DP4}
C {lab_pin.sym} 860 3710 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3740 0 0 {name=l305 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 860 3740 0 1 {name=l306 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3740 0 0 {name=MI2N4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3710 0 1 {name=l308 sig_type=std_logic lab=DP4}
C {lab_pin.sym} 1280 3770 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 3740 0 0 {name=l310 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 1280 3740 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3740 0 0 {name=MGP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3770 0 1 {name=l313 sig_type=std_logic lab=CG4}
C {lab_pin.sym} 1700 3710 0 1 {name=l314 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 3740 0 0 {name=l315 sig_type=std_logic lab=DP4}
C {lab_pin.sym} 1700 3740 0 1 {name=l316 sig_type=std_logic lab=VDD}
T {cascode gate to VDD, bit clear} 1740 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3740 0 0 {name=MGN4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3710 0 1 {name=l319 sig_type=std_logic lab=CG4}
C {lab_pin.sym} 2120 3770 0 1 {name=l320 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2080 3740 0 0 {name=l321 sig_type=std_logic lab=DP4}
C {lab_pin.sym} 2120 3740 0 1 {name=l322 sig_type=std_logic lab=VSS}
T {cascode gate to bias, bit set} 2160 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4080 0 0 {name=MXP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4110 0 1 {name=l325 sig_type=std_logic lab=CX4}
C {lab_pin.sym} 20 4050 0 1 {name=l326 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 4080 0 0 {name=l327 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 20 4080 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 4080 0 0 {name=MXN4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4050 0 1 {name=l330 sig_type=std_logic lab=CX4}
C {lab_pin.sym} 440 4110 0 1 {name=l331 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 400 4080 0 0 {name=l332 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 440 4080 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 4080 0 0 {name=MS4 L=0.25 W=5.1 nf=1 mult=16 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4110 0 1 {name=l335 sig_type=std_logic lab=Y5}
C {lab_pin.sym} 860 4050 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 4080 0 0 {name=l337 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 860 4080 0 1 {name=l338 sig_type=std_logic lab=VDD}
T {16 units} 900 4020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 4080 0 0 {name=MC4 L=0.15 W=5.1 nf=1 mult=16 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 4110 0 1 {name=l341 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 4050 0 1 {name=l342 sig_type=std_logic lab=Y5}
C {lab_pin.sym} 1240 4080 0 0 {name=l343 sig_type=std_logic lab=CG4}
C {lab_pin.sym} 1280 4080 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {cascode and switch, steers to IB} 1320 4020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 4080 0 0 {name=MX4 L=0.15 W=5.1 nf=1 mult=16 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4110 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 4050 0 1 {name=l348 sig_type=std_logic lab=Y5}
C {lab_pin.sym} 1660 4080 0 0 {name=l349 sig_type=std_logic lab=CX4}
C {lab_pin.sym} 1700 4080 0 1 {name=l350 sig_type=std_logic lab=VDD}
T {dump when clear} 1740 4020 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p2 lab=IREF}
C {ipin.sym} -600 120 0 0 {name=p3 lab=D0}
C {ipin.sym} -600 160 0 0 {name=p4 lab=D1}
C {ipin.sym} -600 200 0 0 {name=p5 lab=D2}
C {ipin.sym} -600 240 0 0 {name=p6 lab=D3}
C {ipin.sym} -600 280 0 0 {name=p7 lab=D4}
C {opin.sym} -600 320 0 0 {name=p8 lab=IB}
C {opin.sym} -600 360 0 0 {name=p9 lab=IDIV}
