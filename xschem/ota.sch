v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VRAIL}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
T {PORTS} -440 -460 0 0 0.4 0.4 {}
T {CURRENT MIRROR LOAD} -200 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M3A
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -600 0 0 {name=M3B
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -570 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 130 -600 0 0 {name=l6 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 170 -630 0 1 {name=l7 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 170 -600 0 1 {name=l8 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=M3C
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l11 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -600 0 0 {name=M3D
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -570 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 470 -630 0 1 {name=l15 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 470 -600 0 1 {name=l16 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=M4A
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l19 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l20 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -600 0 0 {name=M4B
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -570 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 730 -600 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 770 -630 0 1 {name=l23 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 770 -600 0 1 {name=l24 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=M4C
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l27 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l28 sig_type=std_logic lab=VRAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -600 0 0 {name=M4D
W=10
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -570 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1030 -600 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1070 -630 0 1 {name=l31 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 1070 -600 0 1 {name=l32 sig_type=std_logic lab=VRAIL}
T {L = 4 um sets the gain window of 33 dB (ff_hot)
to 37 dB (ss_cold). Shorter lvt channels lose
gain to DIBL when the gate sits near VRAIL.
M3 and M4 are W = 40 um each, drawn as four
W = 10 um units interdigitated ABBAABBA with dummies.
W/L = 2.5 keeps the mirror's gate near the pass gate's
voltage, since the systematic offset grows with the difference.} 1200 -680 0 0 0.25 0.25 {}
T {INPUT PAIR} -200 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1A
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l33 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l34 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -400 0 0 {name=M1B
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -430 0 1 {name=l37 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l38 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 170 -370 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 170 -400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=M1C
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l41 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l42 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -400 0 0 {name=M1D
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -430 0 1 {name=l45 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l46 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M2A
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l50 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -400 0 0 {name=M2B
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -430 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l54 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 770 -370 0 1 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 770 -400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=M2C
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l57 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l58 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 -400 0 0 {name=M2D
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -430 0 1 {name=l61 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=l62 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1070 -370 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1070 -400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Low threshold keeps the tail node
above the sink headroom at ss_cold.
M1 and M2 are W = 40 um each, drawn as four
W = 10 um units interdigitated ABBAABBA with dummies.
The pair's threshold mismatch is the larger share of the offset.} 1200 -460 0 0 0.25 0.25 {}
T {ENABLE SWITCH} -200 -270 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l66 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l67 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {Minimum length. W = 1 um drops
under 1 mV at the 400 nA tail.} 100 -230 0 0 0.25 0.25 {}
T {TAIL SINK} -200 -70 0 0 0.4 0.4 {}
T {Eight separate bias units, 8 x I_REF. W/L = 2/2 as the unit diode that sets VBN.} -200 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M6
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l69 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} -20 0 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M7
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l73 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 130 0 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 170 30 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M8
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l77 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 280 0 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M9
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l81 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 430 0 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 470 30 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M10
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l85 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 580 0 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M11
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l89 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 730 0 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 770 30 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 0 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M12
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l93 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 880 0 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M13
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l97 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
