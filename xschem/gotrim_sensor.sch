v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* gotrim_sensor.sch    replica-pair transconductance sensor
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {enable buffer} -80 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEN1P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {CMOS load on EN} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MEN1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l8 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 440 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MEN2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l13 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 860 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MEN2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l18 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1280 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l20 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {current subtraction} -80 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=MPB L=0.3 W=1152 nf=192 mult=1 ad=167.04 as=168.78 pd=1207.68 ps=1220.26 nrd=0.000252 nrs=0.000252 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l67 sig_type=std_logic lab=YB}
C {lab_pin.sym} 20 990 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1020 0 0 {name=l69 sig_type=std_logic lab=RDN}
C {lab_pin.sym} 20 1020 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {low-voltage cascode diode of I_B} 60 960 0 0 0.2 0.2 {}
T {L 0.3 um for output resistance, since RDP and RDN differ} 60 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1020 0 0 {name=MPCB L=0.15 W=768 nf=128 mult=1 ad=111.36 as=113.1 pd=805.12 ps=817.7 nrd=0.000378 nrs=0.000378 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1050 0 1 {name=l73 sig_type=std_logic lab=RDN}
C {lab_pin.sym} 440 990 0 1 {name=l74 sig_type=std_logic lab=YB}
C {lab_pin.sym} 400 1020 0 0 {name=l75 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 440 1020 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 1020 0 0 {name=MPA L=0.3 W=1152 nf=192 mult=1 ad=167.04 as=168.78 pd=1207.68 ps=1220.26 nrd=0.000252 nrs=0.000252 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l78 sig_type=std_logic lab=YA}
C {lab_pin.sym} 860 990 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1020 0 0 {name=l80 sig_type=std_logic lab=RDN}
C {lab_pin.sym} 860 1020 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {copy of I_B at the same Vsd, sized as MPB} 900 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1020 0 0 {name=MPCA L=0.15 W=768 nf=128 mult=1 ad=111.36 as=113.1 pd=805.12 ps=817.7 nrd=0.000378 nrs=0.000378 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 1 {name=l84 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 1280 990 0 1 {name=l85 sig_type=std_logic lab=YA}
C {lab_pin.sym} 1240 1020 0 0 {name=l86 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1280 1020 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1020 0 0 {name=MCG L=0.15 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.00604 nrs=0.00604 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 990 0 1 {name=l89 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 1700 1050 0 1 {name=l90 sig_type=std_logic lab=RDP}
C {lab_pin.sym} 1660 1020 0 0 {name=l91 sig_type=std_logic lab=ENP}
C {lab_pin.sym} 1700 1020 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {common gate, passes I_A - I_B to R_sense} 1740 960 0 0 0.2 0.2 {}
T {Narrow, so its Vgs sets RDP near RDN at the trip. An offset between them moves the copy of I_B by about 0.7% per 100 mV at ff.} 1740 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 1020 0 0 {name=RS0 L=3.75 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 990 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 1050 0 1 {name=l96 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 2080 1020 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {R_sense, two Rf2 units in parallel, 1/3 of Rf2 at every corner} 2140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 1360 0 0 {name=RS2 L=3.75 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1330 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1390 0 1 {name=l105 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 400 1360 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {comparator input filters} -80 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2040 0 0 {name=CSNS W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2010 0 1 {name=l129 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 0 2070 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {equal capacitance on both comparator inputs, so kickback stays common mode} 40 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2040 0 0 {name=CTAP W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 2010 0 1 {name=l133 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 420 2070 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {matched to CSNS} 460 1980 0 0 0.2 0.2 {}
T {IDIV input, self-biased cascode mirror} -80 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2380 0 0 {name=RN L=11.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2350 0 1 {name=l138 sig_type=std_logic lab=IDIV}
C {lab_pin.sym} 0 2410 0 1 {name=l139 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 2380 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {IDIV x RN sets Vds of the mirror} 40 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2380 0 0 {name=MNDC L=0.5 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2350 0 1 {name=l143 sig_type=std_logic lab=NG}
C {lab_pin.sym} 440 2410 0 1 {name=l144 sig_type=std_logic lab=ND0}
C {lab_pin.sym} 400 2380 0 0 {name=l145 sig_type=std_logic lab=IDIV}
C {lab_pin.sym} 440 2380 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 2380 0 0 {name=MND L=2 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2350 0 1 {name=l148 sig_type=std_logic lab=ND0}
C {lab_pin.sym} 860 2410 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2380 0 0 {name=l150 sig_type=std_logic lab=NG}
C {lab_pin.sym} 860 2380 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {long for output resistance} 900 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2380 0 0 {name=MNOFF L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2350 0 1 {name=l154 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1280 2410 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 2380 0 0 {name=l156 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 2380 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2380 0 0 {name=MNOFC L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2350 0 1 {name=l159 sig_type=std_logic lab=IDIV}
C {lab_pin.sym} 1700 2410 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 2380 0 0 {name=l161 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1700 2380 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {takes IDIV when idle} 1740 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2380 0 0 {name=MNSC L=0.5 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2350 0 1 {name=l165 sig_type=std_logic lab=RGN}
C {lab_pin.sym} 2120 2410 0 1 {name=l166 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2080 2380 0 0 {name=l167 sig_type=std_logic lab=IDIV}
C {lab_pin.sym} 2120 2380 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MNS L=2 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l170 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 2750 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2720 0 0 {name=l172 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 2720 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {string sink at the lower gate} 60 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2720 0 0 {name=MNRC L=0.5 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2690 0 1 {name=l176 sig_type=std_logic lab=VPS}
C {lab_pin.sym} 440 2750 0 1 {name=l177 sig_type=std_logic lab=NR}
C {lab_pin.sym} 400 2720 0 0 {name=l178 sig_type=std_logic lab=IDIV}
C {lab_pin.sym} 440 2720 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 2720 0 0 {name=MNR L=2 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2690 0 1 {name=l181 sig_type=std_logic lab=NR}
C {lab_pin.sym} 860 2750 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2720 0 0 {name=l183 sig_type=std_logic lab=NG}
C {lab_pin.sym} 860 2720 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {feeds the string source replica} 900 2660 0 0 0.2 0.2 {}
T {pfet cascode bias} -80 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3060 0 0 {name=MNV L=2 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l188 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 20 3090 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 3060 0 0 {name=l190 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 3060 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {bias only, needs no cascode} 60 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3060 0 0 {name=MPV L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3090 0 1 {name=l194 sig_type=std_logic lab=VPV}
C {lab_pin.sym} 440 3030 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 3060 0 0 {name=l196 sig_type=std_logic lab=VPV}
C {lab_pin.sym} 440 3060 0 1 {name=l197 sig_type=std_logic lab=VDD}
T {MPCB density at mid-scale} 480 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 3060 0 0 {name=RV1 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 3030 0 1 {name=l200 sig_type=std_logic lab=VPV}
C {lab_pin.sym} 840 3090 0 1 {name=l201 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 820 3060 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {sets Vsd of MPA and MPB} 880 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 3060 0 0 {name=RV2 L=6.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 3030 0 1 {name=l205 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1260 3090 0 1 {name=l206 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1240 3060 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {sets Vsd of MPR and MPS} 1300 3000 0 0 0.2 0.2 {}
T {divider string} -80 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 3400 0 0 {name=RR0 L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3370 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 3430 0 1 {name=l212 sig_type=std_logic lab=TR1}
C {lab_pin.sym} -20 3400 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {replica of the tap units} 40 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 3400 0 0 {name=RR1 L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 420 3370 0 1 {name=l216 sig_type=std_logic lab=TR1}
C {lab_pin.sym} 420 3430 0 1 {name=l217 sig_type=std_logic lab=TR2}
C {lab_pin.sym} 400 3400 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 3400 0 0 {name=RR2 L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 3370 0 1 {name=l220 sig_type=std_logic lab=TR2}
C {lab_pin.sym} 840 3430 0 1 {name=l221 sig_type=std_logic lab=TR3}
C {lab_pin.sym} 820 3400 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 3400 0 0 {name=RR3 L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 3370 0 1 {name=l224 sig_type=std_logic lab=TR3}
C {lab_pin.sym} 1260 3430 0 1 {name=l225 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1240 3400 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3400 0 0 {name=MPR L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3430 0 1 {name=l228 sig_type=std_logic lab=TRC}
C {lab_pin.sym} 1700 3370 0 1 {name=l229 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1660 3400 0 0 {name=l230 sig_type=std_logic lab=VPS}
C {lab_pin.sym} 1700 3400 0 1 {name=l231 sig_type=std_logic lab=VDD}
T {sets the string source to IDIV} 1740 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3400 0 0 {name=MPRC L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3430 0 1 {name=l234 sig_type=std_logic lab=VPS}
C {lab_pin.sym} 2120 3370 0 1 {name=l235 sig_type=std_logic lab=TRC}
C {lab_pin.sym} 2080 3400 0 0 {name=l236 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 2120 3400 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 3740 0 0 {name=RT0 L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3710 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 3770 0 1 {name=l240 sig_type=std_logic lab=TT1}
C {lab_pin.sym} -20 3740 0 0 {name=l241 sig_type=std_logic lab=VSS}
T {5 tap units, which centre the calibrated S21 over the corners on the extracted core} 40 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 3740 0 0 {name=RT1 L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 420 3710 0 1 {name=l244 sig_type=std_logic lab=TT1}
C {lab_pin.sym} 420 3770 0 1 {name=l245 sig_type=std_logic lab=TT2}
C {lab_pin.sym} 400 3740 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 3740 0 0 {name=RT2 L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 3710 0 1 {name=l248 sig_type=std_logic lab=TT2}
C {lab_pin.sym} 840 3770 0 1 {name=l249 sig_type=std_logic lab=TT3}
C {lab_pin.sym} 820 3740 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 3740 0 0 {name=RT3 L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 3710 0 1 {name=l252 sig_type=std_logic lab=TT3}
C {lab_pin.sym} 1260 3770 0 1 {name=l253 sig_type=std_logic lab=TT4}
C {lab_pin.sym} 1240 3740 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3740 0 0 {name=MPS L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3770 0 1 {name=l256 sig_type=std_logic lab=TAPC}
C {lab_pin.sym} 1700 3710 0 1 {name=l257 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1660 3740 0 0 {name=l258 sig_type=std_logic lab=VPS}
C {lab_pin.sym} 1700 3740 0 1 {name=l259 sig_type=std_logic lab=VDD}
T {string source at the Vsd of MPR} 1740 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3740 0 0 {name=MPSC L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3770 0 1 {name=l262 sig_type=std_logic lab=RGP}
C {lab_pin.sym} 2120 3710 0 1 {name=l263 sig_type=std_logic lab=TAPC}
C {lab_pin.sym} 2080 3740 0 0 {name=l264 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 2120 3740 0 1 {name=l265 sig_type=std_logic lab=VDD}
T {takes up the swing of VBN} 2160 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 4080 0 0 {name=RGA L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 4050 0 1 {name=l268 sig_type=std_logic lab=RGP}
C {lab_pin.sym} 0 4110 0 1 {name=l269 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 4080 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {half of dV above VBN} 40 4020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 4080 0 0 {name=RGB L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 420 4050 0 1 {name=l273 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 4110 0 1 {name=l274 sig_type=std_logic lab=RGN}
C {lab_pin.sym} 400 4080 0 0 {name=l275 sig_type=std_logic lab=VSS}
T {half of dV below VBN} 460 4020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 4420 0 0 {name=RT4 L=9.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 4390 0 1 {name=l920 sig_type=std_logic lab=TT4}
C {lab_pin.sym} 0 4450 0 1 {name=l921 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -20 4420 0 0 {name=l922 sig_type=std_logic lab=VSS}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=VBN}
C {ipin.sym} -600 100 0 0 {name=p3 lab=VCAS}
C {ipin.sym} -600 160 0 0 {name=p4 lab=IDIV}
C {ipin.sym} -600 200 0 0 {name=p5 lab=EN}
C {ipin.sym} -600 220 0 0 {name=p8 lab=RDP}
C {ipin.sym} -600 230 0 0 {name=p9 lab=RDN}
C {opin.sym} -600 235 0 0 {name=p10 lab=RGP}
C {opin.sym} -600 238 0 0 {name=p11 lab=RGN}
C {opin.sym} -600 239 0 0 {name=p12 lab=RCG}
C {opin.sym} -600 240 0 0 {name=p6 lab=SNS}
C {opin.sym} -600 280 0 0 {name=p7 lab=TAP}
T {replica cascode gate, VCAS while searching and VSS after} -80 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MTGN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l_MTGN_d sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 370 0 1 {name=l_MTGN_s sig_type=std_logic lab=RCG}
C {lab_pin.sym} -20 340 0 0 {name=l_MTGN_g sig_type=std_logic lab=ENP}
C {lab_pin.sym} 20 340 0 1 {name=l_MTGN_b sig_type=std_logic lab=VSS}
T {pass gate, its pfet carries it at VCAS near 1.3 V} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 340 0 0 {name=MTGP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l_MTGP_d sig_type=std_logic lab=RCG}
C {lab_pin.sym} 440 370 0 1 {name=l_MTGP_s sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 400 340 0 0 {name=l_MTGP_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 340 0 1 {name=l_MTGP_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 340 0 0 {name=MCOFF L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l_MCOFF_d sig_type=std_logic lab=RCG}
C {lab_pin.sym} 860 370 0 1 {name=l_MCOFF_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 340 0 0 {name=l_MCOFF_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 340 0 1 {name=l_MCOFF_b sig_type=std_logic lab=VSS}
T {cuts both replicas when idle} 780 265 0 0 0.2 0.2 {}
