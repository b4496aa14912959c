v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rxfe: 2.4 GHz receive front end} -900 -300 0 0 0.8 0.8 {}
T {Every MOS finger is its own device. The range in the name (M7[19:0]) is the finger count,} -900 -220 0 0 0.35 0.35 {}
T {and nf and mult stay 1, because the kit models pick wrong bins with nf > 1.} -900 -195 0 0 0.35 0.35 {}
T {ports} -900 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} -820 -40 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -820 0 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -820 40 0 0 {name=p3 lab=RFP sim_pinnumber=3}
C {devices/ipin.sym} -820 80 0 0 {name=p4 lab=RFN sim_pinnumber=4}
C {devices/iopin.sym} -820 120 0 0 {name=p5 lab=AP sim_pinnumber=5}
C {devices/iopin.sym} -820 160 0 0 {name=p6 lab=AN sim_pinnumber=6}
C {devices/iopin.sym} -820 200 0 0 {name=p7 lab=BP sim_pinnumber=7}
C {devices/iopin.sym} -820 240 0 0 {name=p8 lab=BN sim_pinnumber=8}
C {devices/iopin.sym} -820 280 0 0 {name=p9 lab=GP sim_pinnumber=9}
C {devices/iopin.sym} -820 320 0 0 {name=p10 lab=GN sim_pinnumber=10}
C {devices/ipin.sym} -820 360 0 0 {name=p11 lab=LOP sim_pinnumber=11}
C {devices/ipin.sym} -820 400 0 0 {name=p12 lab=LON sim_pinnumber=12}
C {devices/opin.sym} -860 440 0 0 {name=p13 lab=IFP sim_pinnumber=13}
C {devices/opin.sym} -860 480 0 0 {name=p14 lab=IFN sim_pinnumber=14}
C {devices/iopin.sym} -620 -40 0 0 {name=p15 lab=VLOAD sim_pinnumber=15}
C {devices/iopin.sym} -620 0 0 0 {name=p16 lab=VBRF sim_pinnumber=16}
C {devices/ipin.sym} -620 40 0 0 {name=p17 lab=IBIAS sim_pinnumber=17}
C {devices/ipin.sym} -620 80 0 0 {name=p18 lab=BAND sim_pinnumber=18}
C {devices/ipin.sym} -620 120 0 0 {name=p19 lab=D0 sim_pinnumber=19}
C {devices/ipin.sym} -620 160 0 0 {name=p20 lab=D1 sim_pinnumber=20}
C {devices/ipin.sym} -620 200 0 0 {name=p21 lab=D2 sim_pinnumber=21}
C {devices/ipin.sym} -620 240 0 0 {name=p22 lab=D3 sim_pinnumber=22}
C {devices/ipin.sym} -620 280 0 0 {name=p23 lab=D4 sim_pinnumber=23}
C {devices/ipin.sym} -620 320 0 0 {name=p24 lab=D0B sim_pinnumber=24}
C {devices/ipin.sym} -620 360 0 0 {name=p25 lab=D1B sim_pinnumber=25}
C {devices/ipin.sym} -620 400 0 0 {name=p26 lab=D2B sim_pinnumber=26}
C {devices/ipin.sym} -620 440 0 0 {name=p27 lab=D3B sim_pinnumber=27}
C {devices/ipin.sym} -620 480 0 0 {name=p28 lab=D4B sim_pinnumber=28}
T {match} -300 -120 0 0 0.6 0.6 {}
C {band_switch.sym} -180 -20 0 0 {name=XSW}
C {devices/lab_pin.sym} -240 -20 0 0 {name=l1 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} -240 0 0 0 {name=l2 sig_type=std_logic lab=BAND}
C {devices/lab_pin.sym} -240 20 0 0 {name=l3 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} -120 -20 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 0 0 1 {name=l5 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} -120 20 0 1 {name=l6 sig_type=std_logic lab=AN}
C {match_cap.sym} -180 180 0 0 {name=XC}
C {devices/lab_pin.sym} -230 180 0 0 {name=l7 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -230 200 0 0 {name=l8 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} -230 220 0 0 {name=l9 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -130 180 0 1 {name=l10 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -130 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {bias_res.sym} -180 380 0 0 {name=XR}
C {devices/lab_pin.sym} -240 380 0 0 {name=l12 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -240 400 0 0 {name=l13 sig_type=std_logic lab=VBRF}
C {devices/lab_pin.sym} -120 380 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 400 0 1 {name=l15 sig_type=std_logic lab=GN}
T {core} 100 -120 0 0 0.6 0.6 {}
C {gm_pair.sym} 240 -20 0 0 {name=XGM}
C {devices/lab_pin.sym} 160 -20 0 0 {name=l16 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 160 0 0 0 {name=l17 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 160 20 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l19 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=GN}
C {lo_quad.sym} 240 180 0 0 {name=XQ}
C {devices/lab_pin.sym} 160 180 0 0 {name=l21 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 160 200 0 0 {name=l22 sig_type=std_logic lab=LGP}
C {devices/lab_pin.sym} 160 220 0 0 {name=l23 sig_type=std_logic lab=IFN}
C {devices/lab_pin.sym} 160 240 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 180 0 1 {name=l25 sig_type=std_logic lab=LGN}
C {devices/lab_pin.sym} 320 200 0 1 {name=l26 sig_type=std_logic lab=IFP}
C {devices/lab_pin.sym} 320 220 0 1 {name=l27 sig_type=std_logic lab=DN}
T {LO bias} 520 -120 0 0 0.6 0.6 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CLP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 600 -30 600 -50 {lab=LGP}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l28 sig_type=std_logic lab=LGP}
N 600 30 600 50 {lab=LOP}
C {devices/lab_pin.sym} 600 50 0 1 {name=l29 sig_type=std_logic lab=LOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CLN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 800 -30 800 -50 {lab=LGN}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l30 sig_type=std_logic lab=LGN}
N 800 30 800 50 {lab=LON}
C {devices/lab_pin.sym} 800 50 0 1 {name=l31 sig_type=std_logic lab=LON}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 200 0 0 {name=RLP[2:0]
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 170 600 150 {lab=VLOB}
C {devices/lab_pin.sym} 600 150 0 1 {name=l32 sig_type=std_logic lab=VLOB}
N 600 230 600 250 {lab=LGP}
C {devices/lab_pin.sym} 600 250 0 1 {name=l33 sig_type=std_logic lab=LGP}
N 580 200 560 200 {lab=VSS}
C {devices/lab_pin.sym} 560 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 200 0 0 {name=RLN[2:0]
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 800 170 800 150 {lab=VLOB}
C {devices/lab_pin.sym} 800 150 0 1 {name=l35 sig_type=std_logic lab=VLOB}
N 800 230 800 250 {lab=LGN}
C {devices/lab_pin.sym} 800 250 0 1 {name=l36 sig_type=std_logic lab=LGN}
N 780 200 760 200 {lab=VSS}
C {devices/lab_pin.sym} 760 200 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=RCP
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 370 600 350 {lab=CMS}
C {devices/lab_pin.sym} 600 350 0 1 {name=l38 sig_type=std_logic lab=CMS}
N 600 430 600 450 {lab=IFP}
C {devices/lab_pin.sym} 600 450 0 1 {name=l39 sig_type=std_logic lab=IFP}
N 580 400 560 400 {lab=VSS}
C {devices/lab_pin.sym} 560 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 400 0 0 {name=RCN
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 800 370 800 350 {lab=CMS}
C {devices/lab_pin.sym} 800 350 0 1 {name=l41 sig_type=std_logic lab=CMS}
N 800 430 800 450 {lab=IFN}
C {devices/lab_pin.sym} 800 450 0 1 {name=l42 sig_type=std_logic lab=IFN}
N 780 400 760 400 {lab=VSS}
C {devices/lab_pin.sym} 760 400 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 200 0 0 {name=MLS[71:0]
W=3
L=0.15
body=VSS
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
N 980 200 960 200 {lab=VLOB}
C {devices/lab_pin.sym} 960 200 0 0 {name=l44 sig_type=std_logic lab=VLOB}
N 1020 170 1020 150 {lab=VLOB}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l45 sig_type=std_logic lab=VLOB}
N 1020 230 1020 250 {lab=CMS}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l46 sig_type=std_logic lab=CMS}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 0 0 0 {name=MPL[8:0]
W=1
L=2
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 980 0 960 0 {lab=VDAC}
C {devices/lab_pin.sym} 960 0 0 0 {name=l47 sig_type=std_logic lab=VDAC}
N 1020 -30 1020 -50 {lab=VDD}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 1020 30 1020 50 {lab=VLOB}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l49 sig_type=std_logic lab=VLOB}
T {bleeders} -900 620 0 0 0.6 0.6 {}
C {bleeders.sym} -600 760 0 0 {name=XBL}
C {devices/lab_pin.sym} -680 760 0 0 {name=lxbl0 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -680 780 0 0 {name=lxbl1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 800 0 0 {name=lxbl2 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -520 760 0 1 {name=lxbl3 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} -520 780 0 1 {name=lxbl4 sig_type=std_logic lab=VBRF}
T {replica} -100 620 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet3_01v8.sym} 40 960 0 0 {name=MREP[5:0]
W=3
L=0.15
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 20 960 0 960 {lab=VBRF}
C {devices/lab_pin.sym} 0 960 0 0 {name=l62 sig_type=std_logic lab=VBRF}
N 60 930 60 910 {lab=RPX}
C {devices/lab_pin.sym} 60 910 0 1 {name=l63 sig_type=std_logic lab=RPX}
N 60 990 60 1010 {lab=VSS}
C {devices/lab_pin.sym} 60 1010 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 240 960 0 0 {name=MRQ[11:0]
W=3
L=0.15
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 220 960 200 960 {lab=VLOB}
C {devices/lab_pin.sym} 200 960 0 0 {name=l900 sig_type=std_logic lab=VLOB}
N 260 930 260 910 {lab=VBRF}
C {devices/lab_pin.sym} 260 910 0 1 {name=l901 sig_type=std_logic lab=VBRF}
N 260 990 260 1010 {lab=RPX}
C {devices/lab_pin.sym} 260 1010 0 1 {name=l902 sig_type=std_logic lab=RPX}
T {loads} 300 620 0 0 0.6 0.6 {}
C {fal_load.sym} 600 760 0 0 {name=XFL}
C {devices/lab_pin.sym} 540 760 0 0 {name=lxfl0 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 540 780 0 0 {name=lxfl1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 760 0 1 {name=lxfl2 sig_type=std_logic lab=IFP}
C {devices/lab_pin.sym} 660 780 0 1 {name=lxfl3 sig_type=std_logic lab=IFN}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 760 0 0 {name=MDP[4:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1140 760 1120 760 {lab=IFP}
C {devices/lab_pin.sym} 1120 760 0 0 {name=l74 sig_type=std_logic lab=IFP}
N 1180 730 1180 710 {lab=VDD}
C {devices/lab_pin.sym} 1180 710 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 1180 790 1180 810 {lab=IFP}
C {devices/lab_pin.sym} 1180 810 0 1 {name=l76 sig_type=std_logic lab=IFP}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 760 0 0 {name=MDN[4:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1380 760 1360 760 {lab=IFN}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l77 sig_type=std_logic lab=IFN}
N 1420 730 1420 710 {lab=VDD}
C {devices/lab_pin.sym} 1420 710 0 1 {name=l78 sig_type=std_logic lab=VDD}
N 1420 790 1420 810 {lab=IFN}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l79 sig_type=std_logic lab=IFN}
T {bias} -900 1120 0 0 0.6 0.6 {}
C {bias_mirror.sym} -600 1260 0 0 {name=XBM}
C {devices/lab_pin.sym} -660 1260 0 0 {name=lxbm0 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -660 1280 0 0 {name=lxbm1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -660 1300 0 0 {name=lxbm2 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -540 1260 0 1 {name=lxbm3 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} -540 1280 0 1 {name=lxbm4 sig_type=std_logic lab=VDAC}
T {DAC} -900 1420 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet3_01v8.sym} -760 1560 0 0 {name=MDR[10:0]
W=1
L=2
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N -780 1560 -800 1560 {lab=VDAC}
C {devices/lab_pin.sym} -800 1560 0 0 {name=l92 sig_type=std_logic lab=VDAC}
N -740 1530 -740 1510 {lab=VDD}
C {devices/lab_pin.sym} -740 1510 0 1 {name=l93 sig_type=std_logic lab=VDD}
N -740 1590 -740 1610 {lab=VDAC}
C {devices/lab_pin.sym} -740 1610 0 1 {name=l94 sig_type=std_logic lab=VDAC}
C {sky130_fd_pr/pfet3_01v8.sym} -400 1560 0 0 {name=MU0[0:0]
W=1
L=2
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N -420 1560 -440 1560 {lab=VDAC}
C {devices/lab_pin.sym} -440 1560 0 0 {name=l95 sig_type=std_logic lab=VDAC}
N -380 1530 -380 1510 {lab=VDD}
C {devices/lab_pin.sym} -380 1510 0 1 {name=l96 sig_type=std_logic lab=VDD}
N -380 1590 -380 1610 {lab=G0}
C {devices/lab_pin.sym} -380 1610 0 1 {name=l97 sig_type=std_logic lab=G0}
C {sky130_fd_pr/pfet3_01v8.sym} -500 1760 0 0 {name=MS0P[1:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N -520 1760 -540 1760 {lab=D0B}
C {devices/lab_pin.sym} -540 1760 0 0 {name=l98 sig_type=std_logic lab=D0B}
N -480 1730 -480 1710 {lab=G0}
C {devices/lab_pin.sym} -480 1710 0 1 {name=l99 sig_type=std_logic lab=G0}
N -480 1790 -480 1810 {lab=IFP}
C {devices/lab_pin.sym} -480 1810 0 1 {name=l100 sig_type=std_logic lab=IFP}
C {sky130_fd_pr/pfet3_01v8.sym} -280 1760 0 0 {name=MS0N[1:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N -300 1760 -320 1760 {lab=D0}
C {devices/lab_pin.sym} -320 1760 0 0 {name=l101 sig_type=std_logic lab=D0}
N -260 1730 -260 1710 {lab=G0}
C {devices/lab_pin.sym} -260 1710 0 1 {name=l102 sig_type=std_logic lab=G0}
N -260 1790 -260 1810 {lab=IFN}
C {devices/lab_pin.sym} -260 1810 0 1 {name=l103 sig_type=std_logic lab=IFN}
C {sky130_fd_pr/pfet3_01v8.sym} 40 1560 0 0 {name=MU1[1:0]
W=1
L=2
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 20 1560 0 1560 {lab=VDAC}
C {devices/lab_pin.sym} 0 1560 0 0 {name=l104 sig_type=std_logic lab=VDAC}
N 60 1530 60 1510 {lab=VDD}
C {devices/lab_pin.sym} 60 1510 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 60 1590 60 1610 {lab=G1}
C {devices/lab_pin.sym} 60 1610 0 1 {name=l106 sig_type=std_logic lab=G1}
C {sky130_fd_pr/pfet3_01v8.sym} -60 1760 0 0 {name=MS1P[1:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N -80 1760 -100 1760 {lab=D1B}
C {devices/lab_pin.sym} -100 1760 0 0 {name=l107 sig_type=std_logic lab=D1B}
N -40 1730 -40 1710 {lab=G1}
C {devices/lab_pin.sym} -40 1710 0 1 {name=l108 sig_type=std_logic lab=G1}
N -40 1790 -40 1810 {lab=IFP}
C {devices/lab_pin.sym} -40 1810 0 1 {name=l109 sig_type=std_logic lab=IFP}
C {sky130_fd_pr/pfet3_01v8.sym} 160 1760 0 0 {name=MS1N[1:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 140 1760 120 1760 {lab=D1}
C {devices/lab_pin.sym} 120 1760 0 0 {name=l110 sig_type=std_logic lab=D1}
N 180 1730 180 1710 {lab=G1}
C {devices/lab_pin.sym} 180 1710 0 1 {name=l111 sig_type=std_logic lab=G1}
N 180 1790 180 1810 {lab=IFN}
C {devices/lab_pin.sym} 180 1810 0 1 {name=l112 sig_type=std_logic lab=IFN}
C {sky130_fd_pr/pfet3_01v8.sym} 480 1560 0 0 {name=MU2[3:0]
W=1
L=2
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 460 1560 440 1560 {lab=VDAC}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l113 sig_type=std_logic lab=VDAC}
N 500 1530 500 1510 {lab=VDD}
C {devices/lab_pin.sym} 500 1510 0 1 {name=l114 sig_type=std_logic lab=VDD}
N 500 1590 500 1610 {lab=G2}
C {devices/lab_pin.sym} 500 1610 0 1 {name=l115 sig_type=std_logic lab=G2}
C {sky130_fd_pr/pfet3_01v8.sym} 380 1760 0 0 {name=MS2P[1:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 360 1760 340 1760 {lab=D2B}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l116 sig_type=std_logic lab=D2B}
N 400 1730 400 1710 {lab=G2}
C {devices/lab_pin.sym} 400 1710 0 1 {name=l117 sig_type=std_logic lab=G2}
N 400 1790 400 1810 {lab=IFP}
C {devices/lab_pin.sym} 400 1810 0 1 {name=l118 sig_type=std_logic lab=IFP}
C {sky130_fd_pr/pfet3_01v8.sym} 600 1760 0 0 {name=MS2N[1:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 580 1760 560 1760 {lab=D2}
C {devices/lab_pin.sym} 560 1760 0 0 {name=l119 sig_type=std_logic lab=D2}
N 620 1730 620 1710 {lab=G2}
C {devices/lab_pin.sym} 620 1710 0 1 {name=l120 sig_type=std_logic lab=G2}
N 620 1790 620 1810 {lab=IFN}
C {devices/lab_pin.sym} 620 1810 0 1 {name=l121 sig_type=std_logic lab=IFN}
C {sky130_fd_pr/pfet3_01v8.sym} 920 1560 0 0 {name=MU3[7:0]
W=1
L=2
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 900 1560 880 1560 {lab=VDAC}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l122 sig_type=std_logic lab=VDAC}
N 940 1530 940 1510 {lab=VDD}
C {devices/lab_pin.sym} 940 1510 0 1 {name=l123 sig_type=std_logic lab=VDD}
N 940 1590 940 1610 {lab=G3}
C {devices/lab_pin.sym} 940 1610 0 1 {name=l124 sig_type=std_logic lab=G3}
C {sky130_fd_pr/pfet3_01v8.sym} 820 1760 0 0 {name=MS3P[1:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 800 1760 780 1760 {lab=D3B}
C {devices/lab_pin.sym} 780 1760 0 0 {name=l125 sig_type=std_logic lab=D3B}
N 840 1730 840 1710 {lab=G3}
C {devices/lab_pin.sym} 840 1710 0 1 {name=l126 sig_type=std_logic lab=G3}
N 840 1790 840 1810 {lab=IFP}
C {devices/lab_pin.sym} 840 1810 0 1 {name=l127 sig_type=std_logic lab=IFP}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 1760 0 0 {name=MS3N[1:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1020 1760 1000 1760 {lab=D3}
C {devices/lab_pin.sym} 1000 1760 0 0 {name=l128 sig_type=std_logic lab=D3}
N 1060 1730 1060 1710 {lab=G3}
C {devices/lab_pin.sym} 1060 1710 0 1 {name=l129 sig_type=std_logic lab=G3}
N 1060 1790 1060 1810 {lab=IFN}
C {devices/lab_pin.sym} 1060 1810 0 1 {name=l130 sig_type=std_logic lab=IFN}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 1560 0 0 {name=MU4[15:0]
W=1
L=2
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1340 1560 1320 1560 {lab=VDAC}
C {devices/lab_pin.sym} 1320 1560 0 0 {name=l131 sig_type=std_logic lab=VDAC}
N 1380 1530 1380 1510 {lab=VDD}
C {devices/lab_pin.sym} 1380 1510 0 1 {name=l132 sig_type=std_logic lab=VDD}
N 1380 1590 1380 1610 {lab=G4}
C {devices/lab_pin.sym} 1380 1610 0 1 {name=l133 sig_type=std_logic lab=G4}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 1760 0 0 {name=MS4P[1:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1240 1760 1220 1760 {lab=D4B}
C {devices/lab_pin.sym} 1220 1760 0 0 {name=l134 sig_type=std_logic lab=D4B}
N 1280 1730 1280 1710 {lab=G4}
C {devices/lab_pin.sym} 1280 1710 0 1 {name=l135 sig_type=std_logic lab=G4}
N 1280 1790 1280 1810 {lab=IFP}
C {devices/lab_pin.sym} 1280 1810 0 1 {name=l136 sig_type=std_logic lab=IFP}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 1760 0 0 {name=MS4N[1:0]
W=3
L=0.15
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
N 1460 1760 1440 1760 {lab=D4}
C {devices/lab_pin.sym} 1440 1760 0 0 {name=l137 sig_type=std_logic lab=D4}
N 1500 1730 1500 1710 {lab=G4}
C {devices/lab_pin.sym} 1500 1710 0 1 {name=l138 sig_type=std_logic lab=G4}
N 1500 1790 1500 1810 {lab=IFN}
C {devices/lab_pin.sym} 1500 1810 0 1 {name=l139 sig_type=std_logic lab=IFN}
