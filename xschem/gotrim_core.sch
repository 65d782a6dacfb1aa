v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* gotrim_core.sch      multiple-feedback amplifier pair and its bias
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -400 -900 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -860 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} -400 -860 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -820 0 0 {name=p5 lab=IN}
C {lab_pin.sym} -400 -820 0 1 {name=l6 sig_type=std_logic lab=IN}
C {opin.sym} -400 -780 0 0 {name=p7 lab=OUT}
C {lab_pin.sym} -400 -780 0 1 {name=l8 sig_type=std_logic lab=OUT}
C {iopin.sym} -400 -740 0 0 {name=p9 lab=VBN}
C {lab_pin.sym} -400 -740 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {opin.sym} -400 -700 0 0 {name=p11 lab=VCAS}
C {lab_pin.sym} -400 -700 0 1 {name=l12 sig_type=std_logic lab=VCAS}
C {ipin.sym} -400 -660 0 0 {name=p13 lab=RGP}
C {lab_pin.sym} -400 -660 0 1 {name=l_p13 sig_type=std_logic lab=RGP}
C {ipin.sym} -400 -620 0 0 {name=p14 lab=RGN}
C {lab_pin.sym} -400 -620 0 1 {name=l_p14 sig_type=std_logic lab=RGN}
C {opin.sym} -400 -580 0 0 {name=p15 lab=RDP}
C {lab_pin.sym} -400 -580 0 1 {name=l_p15 sig_type=std_logic lab=RDP}
C {opin.sym} -400 -540 0 0 {name=p16 lab=RDN}
C {lab_pin.sym} -400 -540 0 1 {name=l_p16 sig_type=std_logic lab=RDN}
C {ipin.sym} -400 -500 0 0 {name=p17 lab=RCG}
C {lab_pin.sym} -400 -500 0 1 {name=l_p17 sig_type=std_logic lab=RCG}
T {amplifier pair} 0 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=M1 L=0.15 W=80 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.00362 nrs=0.00362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l13 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 -570 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -600 0 0 {name=l15 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -600 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {ten units, Gm1 about 21 mS at 230 uA} -60 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MC1 L=0.15 W=80 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.00362 nrs=0.00362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l17 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 -770 0 1 {name=l18 sig_type=std_logic lab=X1}
C {lab_pin.sym} -20 -800 0 0 {name=l19 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 -800 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same fingers as M1, holds it at MB's Vds} -60 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=M2 L=0.15 W=160 nf=40 mult=1 ad=23.2 as=24.36 pd=171.6 ps=180.18 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 -770 0 1 {name=l22 sig_type=std_logic lab=S2}
C {lab_pin.sym} 280 -800 0 0 {name=l23 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 -800 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {twenty units at M1's density, gm2 about 44 mS} 240 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -800 0 0 {name=RF2A L=3.75 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -830 0 1 {name=l25 sig_type=std_logic lab=MF2}
C {lab_pin.sym} 600 -770 0 1 {name=l26 sig_type=std_logic lab=D1}
C {lab_pin.sym} 580 -800 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {Rf2 430 Ohm, 1.5 units of R_sense's 285 Ohm unit, sets S21 with Gm1} 540 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -1000 0 0 {name=RF2B L=3.75 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1030 0 1 {name=l159 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 -970 0 1 {name=l160 sig_type=std_logic lab=MF2}
C {lab_pin.sym} 580 -1000 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -1000 0 0 {name=RF2C L=3.75 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -1030 0 1 {name=l162 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 -970 0 1 {name=l163 sig_type=std_logic lab=MF2}
C {lab_pin.sym} 680 -1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 -800 0 0 {name=RF1 L=1.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -830 0 1 {name=l28 sig_type=std_logic lab=IN}
C {lab_pin.sym} 800 -770 0 1 {name=l29 sig_type=std_logic lab=F1}
C {lab_pin.sym} 780 -800 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {about 150 Ohm, sets the input match near 1 GHz at the slow and high-resistance corners} 740 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 -800 0 0 {name=CF1 W=30 L=30 MF=100 model=cap_mim_m3_2 spiceprefix=X}
C {lab_pin.sym} 1000 -830 0 1 {name=l31 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1000 -770 0 1 {name=l32 sig_type=std_logic lab=S2}
T {Cf1 180 pF on the upper MIM for S11 at 10 MHz, its metal4 plate on S2 farther from the substrate} 940 -875 0 0 0.2 0.2 {}
T {Rs2 18 Ohm, ten 180-Ohm segments in parallel (m is ignored by this model)} 300 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -440 0 0 {name=RS2_0 L=1.98 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -470 0 1 {name=l35 sig_type=std_logic lab=S2}
C {lab_pin.sym} 300 -410 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -440 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 420 -440 0 0 {name=RS2_1 L=1.98 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -470 0 1 {name=l38 sig_type=std_logic lab=S2}
C {lab_pin.sym} 420 -410 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -440 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 -440 0 0 {name=RS2_2 L=1.98 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 540 -470 0 1 {name=l41 sig_type=std_logic lab=S2}
C {lab_pin.sym} 540 -410 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -440 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 660 -440 0 0 {name=RS2_3 L=1.98 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 660 -470 0 1 {name=l44 sig_type=std_logic lab=S2}
C {lab_pin.sym} 660 -410 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -440 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 -440 0 0 {name=RS2_4 L=1.98 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -470 0 1 {name=l47 sig_type=std_logic lab=S2}
C {lab_pin.sym} 780 -410 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -440 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -440 0 0 {name=RS2_5 L=1.98 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -470 0 1 {name=l50 sig_type=std_logic lab=S2}
C {lab_pin.sym} 900 -410 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -440 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 -440 0 0 {name=RS2_6 L=1.98 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -470 0 1 {name=l53 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1020 -410 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -440 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1140 -440 0 0 {name=RS2_7 L=1.98 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -470 0 1 {name=l56 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1140 -410 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -440 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1260 -440 0 0 {name=RS2_8 L=1.98 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -470 0 1 {name=l59 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1260 -410 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -440 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1380 -440 0 0 {name=RS2_9 L=1.98 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -470 0 1 {name=l62 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1380 -410 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -440 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {reference and cascode bias} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l65 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 30 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {unit, reference of M1} -60 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MCB L=0.2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -170 0 1 {name=l70 sig_type=std_logic lab=XB}
C {lab_pin.sym} -20 -200 0 0 {name=l71 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 -200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {L 0.2 against DIBL, matches MCN1 whose drain GP moves with VDD} -60 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB2 L=0.15 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l73 sig_type=std_logic lab=XB2}
C {lab_pin.sym} 320 30 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l75 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 320 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {four units, gate bias of M1 through RB; IN on the stated 6.8 nF settles within 1 mV about 34 us after done at ss} 240 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MCB2 L=0.15 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l77 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 320 -170 0 1 {name=l78 sig_type=std_logic lab=XB2}
C {lab_pin.sym} 280 -200 0 0 {name=l79 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 320 -200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {four unit cascodes} 240 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 -100 0 0 {name=RB L=7.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -130 0 1 {name=l81 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 500 -70 0 1 {name=l82 sig_type=std_logic lab=IN}
C {lab_pin.sym} 480 -100 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {about 470 Ohm, M1 gate bias; its shunt on IN helps S11 near 1 GHz} 440 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN1 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l84 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 720 30 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 0 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {unit copy of IB for the pfet master} 640 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MCN1 L=0.2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l88 sig_type=std_logic lab=GP}
C {lab_pin.sym} 720 -170 0 1 {name=l89 sig_type=std_logic lab=XN1}
C {lab_pin.sym} 680 -200 0 0 {name=l90 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 720 -200 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {L 0.2, same as MCB} 640 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l92 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1020 30 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 0 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {unit copy of IB for VCASP, no cascode: VCASP sits near 0.2 V at ss and 1.62 V} 940 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MVA L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l_MVA_d sig_type=std_logic lab=YV}
C {lab_pin.sym} 1320 30 0 1 {name=l_MVA_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l_MVA_g sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1320 0 0 1 {name=l_MVA_b sig_type=std_logic lab=VSS}
T {triode by design, its Vds sets Vds of M1 and MB just above Vdsat} 1240 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MVB L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l_MVB_d sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1320 -170 0 1 {name=l_MVB_s sig_type=std_logic lab=YV}
C {lab_pin.sym} 1280 -200 0 0 {name=l_MVB_g sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1320 -200 0 1 {name=l_MVB_b sig_type=std_logic lab=VSS}
T {unit, same density and body bias as MC1} 1240 -275 0 0 0.2 0.2 {}
T {pfet cascode sources, 128 um at L 0.25 a unit of IB (half density lifts GP for MCN1 at ss)} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPVA L=0.25 W=14 nf=4 mult=1 ad=2.03 as=3.045 pd=15.16 ps=22.74 nrd=0.02071 nrs=0.02071 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l_MPVA_d sig_type=std_logic lab=YP}
C {lab_pin.sym} 20 370 0 1 {name=l_MPVA_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l_MPVA_g sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 20 400 0 1 {name=l_MPVA_b sig_type=std_logic lab=VDD}
T {triode by design, its Vsd sets Vsd of the pfet sources} -60 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPVB L=0.25 W=64 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l_MPVB_d sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 20 570 0 1 {name=l_MPVB_s sig_type=std_logic lab=YP}
C {lab_pin.sym} -20 600 0 0 {name=l_MPVB_g sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 20 600 0 1 {name=l_MPVB_b sig_type=std_logic lab=VDD}
T {same density as MPC1} -60 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPR L=0.25 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.3 ps=145.9 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l111 sig_type=std_logic lab=AP}
C {lab_pin.sym} 320 370 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l113 sig_type=std_logic lab=GP}
C {lab_pin.sym} 320 400 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {master, one unit} 240 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPCR L=0.25 W=64 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l115 sig_type=std_logic lab=GP}
C {lab_pin.sym} 320 570 0 1 {name=l116 sig_type=std_logic lab=AP}
C {lab_pin.sym} 280 600 0 0 {name=l117 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 320 600 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {master cascode} 240 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP1 L=0.25 W=1280 nf=320 mult=1 ad=185.6 as=186.8 pd=1373 ps=1381 nrd=0.0002266 nrs=0.0002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l119 sig_type=std_logic lab=A1}
C {lab_pin.sym} 620 370 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l121 sig_type=std_logic lab=GP}
C {lab_pin.sym} 620 400 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {I1, ten units to match M1} 540 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPC1 L=0.25 W=640 nf=160 mult=1 ad=92.8 as=93.96 pd=686.4 ps=694.98 nrd=0.00045 nrs=0.00045 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l123 sig_type=std_logic lab=D1}
C {lab_pin.sym} 620 570 0 1 {name=l124 sig_type=std_logic lab=A1}
C {lab_pin.sym} 580 600 0 0 {name=l125 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 620 600 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {I1 cascode} 540 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MP2 L=0.25 W=2560 nf=640 mult=1 ad=371.2 as=372.4 pd=2746 ps=2754 nrd=0.0001133 nrs=0.0001133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l127 sig_type=std_logic lab=A2}
C {lab_pin.sym} 920 370 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l129 sig_type=std_logic lab=GP}
C {lab_pin.sym} 920 400 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {I2, twenty units to match M2} 840 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPC2 L=0.25 W=1280 nf=320 mult=1 ad=185.6 as=186.76 pd=1372.8 ps=1381.38 nrd=0.00023 nrs=0.00023 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l131 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 570 0 1 {name=l132 sig_type=std_logic lab=A2}
C {lab_pin.sym} 880 600 0 0 {name=l133 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 920 600 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {I2 cascode} 840 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP3 L=0.25 W=512 nf=128 mult=1 ad=74.24 as=75.4 pd=549.1 ps=557.7 nrd=0.0005664 nrs=0.0005664 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l135 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1220 370 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l137 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1220 400 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {four units for MB2} 1140 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPC3 L=0.25 W=256 nf=64 mult=1 ad=37.12 as=38.28 pd=274.56 ps=283.14 nrd=0.00113 nrs=0.00113 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l139 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1220 570 0 1 {name=l140 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1180 600 0 0 {name=l141 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1220 600 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {cascode} 1140 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MP4 L=0.25 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.3 ps=145.9 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l143 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1520 370 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l145 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1520 400 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {one unit for the VCAS stack, no cascode, which finds no headroom above VCAS at ff and 1.62 V} 1440 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MDVCAS L=10 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l_MDVCAS_d sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 30 0 1 {name=l_MDVCAS_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l_MDVCAS_g sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1820 0 0 1 {name=l_MDVCAS_b sig_type=std_logic lab=VSS}
T {decoupling, about 17 pF of gate against bias-node noise} 1740 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MDVBN L=10 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l_MDVBN_d sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 30 0 1 {name=l_MDVBN_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l_MDVBN_g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 0 0 1 {name=l_MDVBN_b sig_type=std_logic lab=VSS}
T {decoupling, about 17 pF of gate against bias-node noise} 2040 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MDGP L=10 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l_MDGP_d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 370 0 1 {name=l_MDGP_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 400 0 0 {name=l_MDGP_g sig_type=std_logic lab=GP}
C {lab_pin.sym} 2420 400 0 1 {name=l_MDGP_b sig_type=std_logic lab=VDD}
T {decoupling, about 17 pF of gate against bias-node noise} 2340 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=MDVCASP L=10 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 430 0 1 {name=l_MDVCASP_d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 370 0 1 {name=l_MDVCASP_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 400 0 0 {name=l_MDVCASP_g sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 2720 400 0 1 {name=l_MDVCASP_b sig_type=std_logic lab=VDD}
T {decoupling, about 17 pF of gate against bias-node noise} 2640 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSU L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l_MSU_d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l_MSU_s sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1480 0 0 0 {name=l_MSU_g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 0 0 1 {name=l_MSU_b sig_type=std_logic lab=VSS}
T {start-up: on while VBN floats high and VCAS is low, off by 0.3 V of Vgs once biased} 1440 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -800 0 0 {name=CS2 W=27.2 L=27.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -830 0 1 {name=l_CS2_t sig_type=std_logic lab=S2}
C {lab_pin.sym} 1300 -770 0 1 {name=l_CS2_u sig_type=std_logic lab=VSS}
T {Cs2 1.5 pF, above Cf1's plate; the two peak the pair} 1240 -875 0 0 0.2 0.2 {}
C {capa.sym} 1500 -800 0 0 {name=CPLATE m=1 value=1.22p footprint=1206 device="plate estimate" lvs_ignore=open}
C {lab_pin.sym} 1500 -830 0 1 {name=l_CPLATE_t sig_type=std_logic lab=S2}
C {lab_pin.sym} 1500 -770 0 1 {name=l_CPLATE_u sig_type=std_logic lab=VSS}
T {estimate of Cf1's metal4 plate, left out for LVS} 1440 -875 0 0 0.2 0.2 {}
T {replica pair of the sensor, in M1's row and star} 0 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MRA L=0.15 W=64 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l_MRA_d sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 1330 0 1 {name=l_MRA_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l_MRA_g sig_type=std_logic lab=RGP}
C {lab_pin.sym} 20 1300 0 1 {name=l_MRA_b sig_type=std_logic lab=VSS}
T {eight units at M1's density, gate at VBN + dV/2} -60 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MRCA L=0.2 W=124 nf=31 mult=1 ad=18.56 as=18.56 pd=137.28 ps=137.28 nrd=0.002339 nrs=0.002339 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l_MRCA_d sig_type=std_logic lab=RDP}
C {lab_pin.sym} 320 1330 0 1 {name=l_MRCA_s sig_type=std_logic lab=SA}
C {lab_pin.sym} 280 1300 0 0 {name=l_MRCA_g sig_type=std_logic lab=RCG}
C {lab_pin.sym} 320 1300 0 1 {name=l_MRCA_b sig_type=std_logic lab=VSS}
T {I_A is about twice I_B at the trip, so MRCA is about twice as wide and SA sits near SB} 240 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MRB L=0.15 W=64 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l_MRB_d sig_type=std_logic lab=SB}
C {lab_pin.sym} 620 1330 0 1 {name=l_MRB_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1300 0 0 {name=l_MRB_g sig_type=std_logic lab=RGN}
C {lab_pin.sym} 620 1300 0 1 {name=l_MRB_b sig_type=std_logic lab=VSS}
T {gate at VBN - dV/2} 540 1225 0 0 0.2 0.2 {}
T {L 0.2 um passes less of RDN - RDP to the replica drains, and the widths hold SA and SB near X1} 840 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MRCB L=0.2 W=64 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l_MRCB_d sig_type=std_logic lab=RDN}
C {lab_pin.sym} 920 1330 0 1 {name=l_MRCB_s sig_type=std_logic lab=SB}
C {lab_pin.sym} 880 1300 0 0 {name=l_MRCB_g sig_type=std_logic lab=RCG}
C {lab_pin.sym} 920 1300 0 1 {name=l_MRCB_b sig_type=std_logic lab=VSS}
