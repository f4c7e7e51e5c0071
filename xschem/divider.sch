v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=TRIM0}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=TRIM3}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=VSS}
T {PORTS} -440 -660 0 0 0.4 0.4 {}
T {TOP LEG} -200 -700 0 0 0.4 0.4 {}
T {Feedback factor 0.56 at code 8, so a 0.672 V
reference gives 1.20 V. About 3.6 MOhm in all.} 650 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=R1
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l8 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l9 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -600 0 0 {name=R2
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -630 0 1 {name=l11 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 150 -570 0 1 {name=l12 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 130 -600 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -600 0 0 {name=R3
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l14 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l15 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -600 0 0 {name=R4
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -630 0 1 {name=l17 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 450 -570 0 1 {name=l18 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {FIXED BOTTOM LEG} -200 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=R5
L=385
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l20 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l21 sig_type=std_logic lab=fixed1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -400 0 0 {name=R6
L=385
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -430 0 1 {name=l23 sig_type=std_logic lab=fixed1}
C {devices/lab_pin.sym} 150 -370 0 1 {name=l24 sig_type=std_logic lab=fixed2}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -400 0 0 {name=R7
L=385
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l26 sig_type=std_logic lab=fixed2}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l27 sig_type=std_logic lab=fixed3}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -400 0 0 {name=R8
L=385
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -430 0 1 {name=l29 sig_type=std_logic lab=fixed3}
C {devices/lab_pin.sym} 450 -370 0 1 {name=l30 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {TRIM SEGMENTS} -200 -300 0 0 0.4 0.4 {}
T {Units of L = 70 um, each about 1.5% of VOUT} -200 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -150 0 0 {name=R9
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l32 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l33 sig_type=std_logic lab=segment8_1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -150 0 0 {name=R10
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -180 0 1 {name=l35 sig_type=std_logic lab=segment8_1}
C {devices/lab_pin.sym} 150 -120 0 1 {name=l36 sig_type=std_logic lab=segment8_2}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -150 0 0 {name=R11
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -180 0 1 {name=l38 sig_type=std_logic lab=segment8_2}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l39 sig_type=std_logic lab=segment8_3}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -150 0 0 {name=R12
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -180 0 1 {name=l41 sig_type=std_logic lab=segment8_3}
C {devices/lab_pin.sym} 450 -120 0 1 {name=l42 sig_type=std_logic lab=segment8_4}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -150 0 0 {name=R13
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l44 sig_type=std_logic lab=segment8_4}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l45 sig_type=std_logic lab=segment8_5}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 -150 0 0 {name=R14
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -180 0 1 {name=l47 sig_type=std_logic lab=segment8_5}
C {devices/lab_pin.sym} 750 -120 0 1 {name=l48 sig_type=std_logic lab=segment8_6}
C {devices/lab_pin.sym} 730 -150 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -150 0 0 {name=R15
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l50 sig_type=std_logic lab=segment8_6}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l51 sig_type=std_logic lab=segment8_7}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 -150 0 0 {name=R16
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 -180 0 1 {name=l53 sig_type=std_logic lab=segment8_7}
C {devices/lab_pin.sym} 1050 -120 0 1 {name=l54 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1030 -150 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l56 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l57 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l58 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R17
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l60 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 0 30 0 1 {name=l61 sig_type=std_logic lab=segment4_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 0 0 0 {name=R18
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l63 sig_type=std_logic lab=segment4_1}
C {devices/lab_pin.sym} 150 30 0 1 {name=l64 sig_type=std_logic lab=segment4_2}
C {devices/lab_pin.sym} 130 0 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R19
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l66 sig_type=std_logic lab=segment4_2}
C {devices/lab_pin.sym} 300 30 0 1 {name=l67 sig_type=std_logic lab=segment4_3}
C {devices/lab_pin.sym} 280 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 0 0 0 {name=R20
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l69 sig_type=std_logic lab=segment4_3}
C {devices/lab_pin.sym} 450 30 0 1 {name=l70 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 430 0 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l72 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l73 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l74 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 150 0 0 {name=R21
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l76 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 0 180 0 1 {name=l77 sig_type=std_logic lab=segment2_1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 150 0 0 {name=R22
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 120 0 1 {name=l79 sig_type=std_logic lab=segment2_1}
C {devices/lab_pin.sym} 150 180 0 1 {name=l80 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 130 150 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M3
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l82 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l83 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l84 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=R23
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l86 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M4
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l89 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l90 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {Switch widths keep on-resistance under 0.5%
of each segment at ss_cold with a 1.35 V gate.} 1400 -180 0 0 0.25 0.25 {}
T {ESTIMATED WIRE LOADS} -200 420 0 0 0.4 0.4 {}
T {Estimated wire loads, removed once the block is drawn.} -200 445 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 500 0 0 {name=C1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 470 0 1 {name=l93 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 0 530 0 1 {name=l94 sig_type=std_logic lab=VSS}
