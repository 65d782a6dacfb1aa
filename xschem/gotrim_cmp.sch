v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==============================================
gotrim_cmp.sch
Preamplifier, StrongARM, SR latch and clock gate
==============================================} 0 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -120 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -40 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 0 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 0 40 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} 0 80 0 0 {name=p6 lab=EN}
C {devices/opin.sym} 0 120 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=MTAIL W=1 L=0.3 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l_MTAIL_0 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l_MTAIL_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l_MTAIL_2 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 320 -80 2 0 {name=l_MTAIL_3 sig_type=std_logic lab=VSS}
T {Current-limited tail lowers the pair overdrive, 2.9 ns at ss} 380 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -80 0 0 {name=MINP W=24 L=0.5 nf=6 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 0 {name=l_MINP_0 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l_MINP_1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l_MINP_2 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 840 -80 2 0 {name=l_MINP_3 sig_type=std_logic lab=VSS}
T {12 um2 a side for a pair offset sigma of 1.5 mV} 900 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -80 0 0 {name=MINN W=24 L=0.5 nf=6 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -110 0 0 {name=l_MINN_0 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1360 -50 0 0 {name=l_MINN_1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l_MINN_2 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1360 -80 2 0 {name=l_MINN_3 sig_type=std_logic lab=VSS}
T {Matched to MINP in a common-centroid pair} 1420 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -80 0 0 {name=MNLN W=8 L=0.5 nf=2 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -110 0 0 {name=l_MNLN_0 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1880 -50 0 0 {name=l_MNLN_1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1840 -80 0 0 {name=l_MNLN_2 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1880 -80 2 0 {name=l_MNLN_3 sig_type=std_logic lab=VSS}
T {4 um2 a side, 0.6 of its offset reaches the input} 1940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MNLP W=8 L=0.5 nf=2 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 0 {name=l_MNLP_0 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 320 150 0 0 {name=l_MNLP_1 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 280 120 0 0 {name=l_MNLP_2 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 320 120 2 0 {name=l_MNLP_3 sig_type=std_logic lab=VSS}
T {Matched to MNLN} 380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 120 0 0 {name=MPLN W=2 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 90 0 0 {name=l_MPLN_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 150 0 0 {name=l_MPLN_1 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 800 120 0 0 {name=l_MPLN_2 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 840 120 2 0 {name=l_MPLN_3 sig_type=std_logic lab=VDD}
T {Small pfet latch, 0.05 of its offset reaches the input} 900 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 120 0 0 {name=MPLP W=2 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 90 0 0 {name=l_MPLP_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 150 0 0 {name=l_MPLP_1 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l_MPLP_2 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1360 120 2 0 {name=l_MPLP_3 sig_type=std_logic lab=VDD}
T {Matched to MPLN} 1420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 120 0 0 {name=MPRN W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 90 0 0 {name=l_MPRN_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l_MPRN_1 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1840 120 0 0 {name=l_MPRN_2 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 1880 120 2 0 {name=l_MPRN_3 sig_type=std_logic lab=VDD}
T {Resets the latch node within 2 ns} 1940 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=MPRP W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l_MPRP_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 350 0 0 {name=l_MPRP_1 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 280 320 0 0 {name=l_MPRP_2 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 320 320 2 0 {name=l_MPRP_3 sig_type=std_logic lab=VDD}
T {Matched to MPRN} 380 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 320 0 0 {name=MPDN W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 290 0 0 {name=l_MPDN_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 350 0 0 {name=l_MPDN_1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 800 320 0 0 {name=l_MPDN_2 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 840 320 2 0 {name=l_MPDN_3 sig_type=std_logic lab=VDD}
T {Precharges the pair drain to clear the last decision} 900 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 320 0 0 {name=MPDP W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l_MPDP_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l_MPDP_1 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l_MPDP_2 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 1360 320 2 0 {name=l_MPDP_3 sig_type=std_logic lab=VDD}
T {Matched to MPDN} 1420 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 320 0 0 {name=MNS W=1 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 290 0 0 {name=l_MNS_0 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l_MNS_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 320 0 0 {name=l_MNS_2 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1880 320 2 0 {name=l_MNS_3 sig_type=std_logic lab=VSS}
T {Low threshold sets the latch only on a full fall} 1940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPS W=0.42 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l_MPS_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 550 0 0 {name=l_MPS_1 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 280 520 0 0 {name=l_MPS_2 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 320 520 2 0 {name=l_MPS_3 sig_type=std_logic lab=VDD}
T {Weak pfet pulls the threshold low} 380 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 520 0 0 {name=MNR W=1 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 490 0 0 {name=l_MNR_0 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 840 550 0 0 {name=l_MNR_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 520 0 0 {name=l_MNR_2 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 840 520 2 0 {name=l_MNR_3 sig_type=std_logic lab=VSS}
T {Same as MNS, so latp and latn see equal loads} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 520 0 0 {name=MPR W=0.42 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 490 0 0 {name=l_MPR_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 550 0 0 {name=l_MPR_1 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l_MPR_2 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1360 520 2 0 {name=l_MPR_3 sig_type=std_logic lab=VDD}
T {Weak pfet pulls the threshold low} 1420 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 520 0 0 {name=MNQ1 W=0.65 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 490 0 0 {name=l_MNQ1_0 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l_MNQ1_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l_MNQ1_2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1880 520 2 0 {name=l_MNQ1_3 sig_type=std_logic lab=VSS}
T {Minimum logic size} 1940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=MNQ2 W=0.65 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 0 {name=l_MNQ2_0 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 750 0 0 {name=l_MNQ2_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 720 0 0 {name=l_MNQ2_2 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 720 2 0 {name=l_MNQ2_3 sig_type=std_logic lab=VSS}
T {Minimum logic size} 380 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 720 0 0 {name=MPQ1 W=1.3 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 690 0 0 {name=l_MPQ1_0 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 840 750 0 0 {name=l_MPQ1_1 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 800 720 0 0 {name=l_MPQ1_2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 840 720 2 0 {name=l_MPQ1_3 sig_type=std_logic lab=VDD}
T {Series pfet at twice the nfet width} 900 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 720 0 0 {name=MPQ2 W=1.3 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 690 0 0 {name=l_MPQ2_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 750 0 0 {name=l_MPQ2_1 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l_MPQ2_2 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1360 720 2 0 {name=l_MPQ2_3 sig_type=std_logic lab=VDD}
T {Series pfet at twice the nfet width} 1420 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 720 0 0 {name=MNQB1 W=0.65 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 690 0 0 {name=l_MNQB1_0 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l_MNQB1_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 720 0 0 {name=l_MNQB1_2 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1880 720 2 0 {name=l_MNQB1_3 sig_type=std_logic lab=VSS}
T {Minimum logic size} 1940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MNQB2 W=0.65 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 890 0 0 {name=l_MNQB2_0 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 950 0 0 {name=l_MNQB2_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 920 0 0 {name=l_MNQB2_2 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 920 2 0 {name=l_MNQB2_3 sig_type=std_logic lab=VSS}
T {Minimum logic size} 380 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 920 0 0 {name=MPQB1 W=1.3 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 890 0 0 {name=l_MPQB1_0 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 840 950 0 0 {name=l_MPQB1_1 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 800 920 0 0 {name=l_MPQB1_2 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 840 920 2 0 {name=l_MPQB1_3 sig_type=std_logic lab=VDD}
T {Series pfet at twice the nfet width} 900 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 920 0 0 {name=MPQB2 W=1.3 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 890 0 0 {name=l_MPQB2_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 950 0 0 {name=l_MPQB2_1 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} 1320 920 0 0 {name=l_MPQB2_2 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1360 920 2 0 {name=l_MPQB2_3 sig_type=std_logic lab=VDD}
T {Series pfet at twice the nfet width} 1420 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 920 0 0 {name=MNO W=1 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 890 0 0 {name=l_MNO_0 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l_MNO_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 920 0 0 {name=l_MNO_2 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1880 920 2 0 {name=l_MNO_3 sig_type=std_logic lab=VSS}
T {Drives 10 fF of FSM input in 0.2 ns} 1940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1120 0 0 {name=MPO W=2 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 1090 0 0 {name=l_MPO_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l_MPO_1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l_MPO_2 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 1120 2 0 {name=l_MPO_3 sig_type=std_logic lab=VDD}
T {Twice the nfet for equal edges} 380 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1120 0 0 {name=MNCK W=0.65 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 1090 0 0 {name=l_MNCK_0 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 840 1150 0 0 {name=l_MNCK_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1120 0 0 {name=l_MNCK_2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 840 1120 2 0 {name=l_MNCK_3 sig_type=std_logic lab=VSS}
T {Minimum logic size} 900 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1120 0 0 {name=MPCK W=1.3 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1090 0 0 {name=l_MPCK_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 1150 0 0 {name=l_MPCK_1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1320 1120 0 0 {name=l_MPCK_2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1360 1120 2 0 {name=l_MPCK_3 sig_type=std_logic lab=VDD}
T {Minimum logic size} 1420 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1120 0 0 {name=MPE1 W=1.3 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1090 0 0 {name=l_MPE1_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 1150 0 0 {name=l_MPE1_1 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 1840 1120 0 0 {name=l_MPE1_2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1880 1120 2 0 {name=l_MPE1_3 sig_type=std_logic lab=VDD}
T {Enable latch, transparent while CLK is low} 1940 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=MPE2 W=1.3 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 1290 0 0 {name=l_MPE2_0 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l_MPE2_1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l_MPE2_2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 1320 2 0 {name=l_MPE2_3 sig_type=std_logic lab=VDD}
T {Enable latch clocking} 380 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1320 0 0 {name=MNE2 W=0.65 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 1290 0 0 {name=l_MNE2_0 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 840 1350 0 0 {name=l_MNE2_1 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l_MNE2_2 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 840 1320 2 0 {name=l_MNE2_3 sig_type=std_logic lab=VSS}
T {Enable latch clocking} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1320 0 0 {name=MNE1 W=0.65 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1290 0 0 {name=l_MNE1_0 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 1360 1350 0 0 {name=l_MNE1_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1320 0 0 {name=l_MNE1_2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1360 1320 2 0 {name=l_MNE1_3 sig_type=std_logic lab=VSS}
T {Enable latch, transparent while CLK is low} 1420 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1320 0 0 {name=MNEL W=0.65 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1290 0 0 {name=l_MNEL_0 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 1880 1350 0 0 {name=l_MNEL_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 1320 0 0 {name=l_MNEL_2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1880 1320 2 0 {name=l_MNEL_3 sig_type=std_logic lab=VSS}
T {Minimum logic size} 1940 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1520 0 0 {name=MPEL W=1.3 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 1490 0 0 {name=l_MPEL_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1550 0 0 {name=l_MPEL_1 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 280 1520 0 0 {name=l_MPEL_2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 1520 2 0 {name=l_MPEL_3 sig_type=std_logic lab=VDD}
T {Minimum logic size} 380 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1520 0 0 {name=MPF1 W=0.42 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 1490 0 0 {name=l_MPF1_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 1550 0 0 {name=l_MPF1_1 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 800 1520 0 0 {name=l_MPF1_2 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 840 1520 2 0 {name=l_MPF1_3 sig_type=std_logic lab=VDD}
T {Weak keeper holds the enable while CLK is high} 900 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1520 0 0 {name=MPF2 W=0.42 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1490 0 0 {name=l_MPF2_0 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 1360 1550 0 0 {name=l_MPF2_1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1320 1520 0 0 {name=l_MPF2_2 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1360 1520 2 0 {name=l_MPF2_3 sig_type=std_logic lab=VDD}
T {Keeper clocking} 1420 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1520 0 0 {name=MNF2 W=0.42 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1490 0 0 {name=l_MNF2_0 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1880 1550 0 0 {name=l_MNF2_1 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 1840 1520 0 0 {name=l_MNF2_2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1880 1520 2 0 {name=l_MNF2_3 sig_type=std_logic lab=VSS}
T {Keeper clocking} 1940 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1720 0 0 {name=MNF1 W=0.42 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 1690 0 0 {name=l_MNF1_0 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 320 1750 0 0 {name=l_MNF1_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1720 0 0 {name=l_MNF1_2 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 320 1720 2 0 {name=l_MNF1_3 sig_type=std_logic lab=VSS}
T {Weak keeper holds the enable while CLK is high} 380 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1720 0 0 {name=MPG1 W=1.3 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 1690 0 0 {name=l_MPG1_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 1750 0 0 {name=l_MPG1_1 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 800 1720 0 0 {name=l_MPG1_2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 840 1720 2 0 {name=l_MPG1_3 sig_type=std_logic lab=VDD}
T {Minimum logic size} 900 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1720 0 0 {name=MPG2 W=1.3 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1690 0 0 {name=l_MPG2_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 1750 0 0 {name=l_MPG2_1 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 1320 1720 0 0 {name=l_MPG2_2 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 1360 1720 2 0 {name=l_MPG2_3 sig_type=std_logic lab=VDD}
T {Minimum logic size} 1420 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1720 0 0 {name=MNG1 W=1.3 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1690 0 0 {name=l_MNG1_0 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 1880 1750 0 0 {name=l_MNG1_1 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1840 1720 0 0 {name=l_MNG1_2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1880 1720 2 0 {name=l_MNG1_3 sig_type=std_logic lab=VSS}
T {Series nfet doubled for a fast gated edge} 1940 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1920 0 0 {name=MNG2 W=1.3 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 1890 0 0 {name=l_MNG2_0 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 320 1950 0 0 {name=l_MNG2_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1920 0 0 {name=l_MNG2_2 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 320 1920 2 0 {name=l_MNG2_3 sig_type=std_logic lab=VSS}
T {Series nfet doubled for a fast gated edge} 380 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1920 0 0 {name=MNGD W=2 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 1890 0 0 {name=l_MNGD_0 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 840 1950 0 0 {name=l_MNGD_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1920 0 0 {name=l_MNGD_2 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 840 1920 2 0 {name=l_MNGD_3 sig_type=std_logic lab=VSS}
T {Drives the tail and four precharge gates} 900 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1920 0 0 {name=MPGD W=4 L=0.15 nf=2 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1890 0 0 {name=l_MPGD_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 1950 0 0 {name=l_MPGD_1 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 1320 1920 0 0 {name=l_MPGD_2 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 1360 1920 2 0 {name=l_MPGD_3 sig_type=std_logic lab=VDD}
T {Sub-ns gated rise at ss} 1420 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2120 0 0 {name=MAIP W=40 L=1 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 2090 0 0 {name=l_MAIP_0 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 320 2150 0 0 {name=l_MAIP_1 sig_type=std_logic lab=atail}
C {devices/lab_pin.sym} 280 2120 0 0 {name=l_MAIP_2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 2120 2 0 {name=l_MAIP_3 sig_type=std_logic lab=VSS}
T {40 um2 a side, pair offset sigma near 1 mV} 380 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2120 0 0 {name=MAIN W=40 L=1 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 2090 0 0 {name=l_MAIN_0 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 840 2150 0 0 {name=l_MAIN_1 sig_type=std_logic lab=atail}
C {devices/lab_pin.sym} 800 2120 0 0 {name=l_MAIN_2 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 840 2120 2 0 {name=l_MAIN_3 sig_type=std_logic lab=VSS}
T {Matched to MAIP} 900 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 2120 0 0 {name=RALP L=11.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 2090 0 0 {name=l_RALP_0 sig_type=std_logic lab=aload}
C {devices/lab_pin.sym} 1340 2150 0 0 {name=l_RALP_1 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1320 2120 0 0 {name=l_RALP_2 sig_type=std_logic lab=VSS}
T {Load sets a gain near 5 and the latch's input level} 1380 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 2120 0 0 {name=RALN L=11.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 2090 0 0 {name=l_RALN_0 sig_type=std_logic lab=aload}
C {devices/lab_pin.sym} 1860 2150 0 0 {name=l_RALN_1 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1840 2120 0 0 {name=l_RALN_2 sig_type=std_logic lab=VSS}
T {Matched to RALP} 1900 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2320 0 0 {name=MAT W=80 L=1 nf=16 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 2290 0 0 {name=l_MAT_0 sig_type=std_logic lab=atail}
C {devices/lab_pin.sym} 320 2350 0 0 {name=l_MAT_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2320 0 0 {name=l_MAT_2 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} 320 2320 2 0 {name=l_MAT_3 sig_type=std_logic lab=VSS}
T {Twice the bias diode} 380 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2320 0 0 {name=MAD W=40 L=1 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 2290 0 0 {name=l_MAD_0 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} 840 2350 0 0 {name=l_MAD_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 2320 0 0 {name=l_MAD_2 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} 840 2320 2 0 {name=l_MAD_3 sig_type=std_logic lab=VSS}
T {Wide, so its Vgs and the tail current move little at ss} 900 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2320 0 0 {name=MAS W=2 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2290 0 0 {name=l_MAS_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 2350 0 0 {name=l_MAS_1 sig_type=std_logic lab=atop}
C {devices/lab_pin.sym} 1320 2320 0 0 {name=l_MAS_2 sig_type=std_logic lab=enn}
C {devices/lab_pin.sym} 1360 2320 2 0 {name=l_MAS_3 sig_type=std_logic lab=VDD}
T {Opens the bias branch when EN is low, no threshold in series} 1420 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2320 0 0 {name=MAO W=0.42 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 2290 0 0 {name=l_MAO_0 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} 1880 2350 0 0 {name=l_MAO_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 2320 0 0 {name=l_MAO_2 sig_type=std_logic lab=enn}
C {devices/lab_pin.sym} 1880 2320 2 0 {name=l_MAO_3 sig_type=std_logic lab=VSS}
T {Holds the tail off when EN is low} 1940 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2520 0 0 {name=MAEP W=0.84 L=0.15 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 320 2490 0 0 {name=l_MAEP_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 2550 0 0 {name=l_MAEP_1 sig_type=std_logic lab=enn}
C {devices/lab_pin.sym} 280 2520 0 0 {name=l_MAEP_2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 2520 2 0 {name=l_MAEP_3 sig_type=std_logic lab=VDD}
T {Minimum logic size} 380 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2520 0 0 {name=MAEN W=0.42 L=0.15 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 840 2490 0 0 {name=l_MAEN_0 sig_type=std_logic lab=enn}
C {devices/lab_pin.sym} 840 2550 0 0 {name=l_MAEN_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 2520 0 0 {name=l_MAEN_2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 840 2520 2 0 {name=l_MAEN_3 sig_type=std_logic lab=VSS}
T {Minimum logic size} 900 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2520 0 0 {name=MPK W=0.42 L=4 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2490 0 0 {name=l_MPK_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 2550 0 0 {name=l_MPK_1 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1320 2520 0 0 {name=l_MPK_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 2520 2 0 {name=l_MPK_3 sig_type=std_logic lab=VDD}
T {About 1 uA on qb, so a failed gmin step cannot leave the latch at mid-rail} 1420 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 2520 0 0 {name=RAB0 L=18.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 2490 0 0 {name=l_RAB0_0 sig_type=std_logic lab=atop}
C {devices/lab_pin.sym} 1860 2550 0 0 {name=l_RAB0_1 sig_type=std_logic lab=ab1}
C {devices/lab_pin.sym} 1840 2520 0 0 {name=l_RAB0_2 sig_type=std_logic lab=VSS}
T {Bias resistor in series segments, load type, so the load drop tracks VDD - Vgs} 1900 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 2720 0 0 {name=RAB1 L=18.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 2690 0 0 {name=l_RAB1_0 sig_type=std_logic lab=ab1}
C {devices/lab_pin.sym} 300 2750 0 0 {name=l_RAB1_1 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 280 2720 0 0 {name=l_RAB1_2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 2720 0 0 {name=RAB2 L=18.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 2690 0 0 {name=l_RAB2_0 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 820 2750 0 0 {name=l_RAB2_1 sig_type=std_logic lab=abias}
C {devices/lab_pin.sym} 800 2720 0 0 {name=l_RAB2_2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1340 2720 0 0 {name=RALC L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 2690 0 0 {name=l_RALC_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 2750 0 0 {name=l_RALC_1 sig_type=std_logic lab=aload}
C {devices/lab_pin.sym} 1320 2720 0 0 {name=l_RALC_2 sig_type=std_logic lab=VSS}
T {Shared drop holds the off side at least 0.2 V under VDD at full steering} 1380 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 2720 0 0 {name=CALP W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2690 0 0 {name=l_CALP_0 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1860 2750 0 0 {name=l_CALP_1 sig_type=std_logic lab=VSS}
T {Takes the StrongARM's reset charge inside the rails} 1900 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2920 0 0 {name=CALN W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2890 0 0 {name=l_CALN_0 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 300 2950 0 0 {name=l_CALN_1 sig_type=std_logic lab=VSS}
T {Matched to CALP} 340 2960 0 0 0.2 0.2 {}
