v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=FB}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=PGTAP}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=TRIM3}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=VSS}
T {PORTS} -440 -660 0 0 0.4 0.4 {}
T {TOP LEG} -200 -700 0 0 0.4 0.4 {}
T {22 units of L = 70 um, the trim unit, so that every strip in the layout has one length.
The power-good leg below PGTAP, 0.9 units at code 8, takes the place of a 23rd unit.} -200 -670 0 0 0.25 0.25 {}
T {Feedback factor 0.56 at code 8, so a 0.672 V
reference gives 1.20 V. About 3.6 MOhm in all.} 3350 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=R1
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l8 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l9 sig_type=std_logic lab=upper1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -600 0 0 {name=R2
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -630 0 1 {name=l11 sig_type=std_logic lab=upper1}
C {devices/lab_pin.sym} 150 -570 0 1 {name=l12 sig_type=std_logic lab=upper2}
C {devices/lab_pin.sym} 130 -600 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -600 0 0 {name=R3
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l14 sig_type=std_logic lab=upper2}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l15 sig_type=std_logic lab=upper3}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -600 0 0 {name=R4
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -630 0 1 {name=l17 sig_type=std_logic lab=upper3}
C {devices/lab_pin.sym} 450 -570 0 1 {name=l18 sig_type=std_logic lab=upper4}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -600 0 0 {name=R5
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l20 sig_type=std_logic lab=upper4}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l21 sig_type=std_logic lab=upper5}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 -600 0 0 {name=R6
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -630 0 1 {name=l23 sig_type=std_logic lab=upper5}
C {devices/lab_pin.sym} 750 -570 0 1 {name=l24 sig_type=std_logic lab=upper6}
C {devices/lab_pin.sym} 730 -600 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -600 0 0 {name=R7
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l26 sig_type=std_logic lab=upper6}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l27 sig_type=std_logic lab=upper7}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 -600 0 0 {name=R8
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 -630 0 1 {name=l29 sig_type=std_logic lab=upper7}
C {devices/lab_pin.sym} 1050 -570 0 1 {name=l30 sig_type=std_logic lab=upper8}
C {devices/lab_pin.sym} 1030 -600 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -600 0 0 {name=R9
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l32 sig_type=std_logic lab=upper8}
C {devices/lab_pin.sym} 1200 -570 0 1 {name=l33 sig_type=std_logic lab=upper9}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 -600 0 0 {name=R10
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1350 -630 0 1 {name=l35 sig_type=std_logic lab=upper9}
C {devices/lab_pin.sym} 1350 -570 0 1 {name=l36 sig_type=std_logic lab=upper10}
C {devices/lab_pin.sym} 1330 -600 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -600 0 0 {name=R11
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l38 sig_type=std_logic lab=upper10}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l39 sig_type=std_logic lab=upper11}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1650 -600 0 0 {name=R12
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1650 -630 0 1 {name=l41 sig_type=std_logic lab=upper11}
C {devices/lab_pin.sym} 1650 -570 0 1 {name=l42 sig_type=std_logic lab=upper12}
C {devices/lab_pin.sym} 1630 -600 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -600 0 0 {name=R13
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -630 0 1 {name=l44 sig_type=std_logic lab=upper12}
C {devices/lab_pin.sym} 1800 -570 0 1 {name=l45 sig_type=std_logic lab=upper13}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 -600 0 0 {name=R14
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1950 -630 0 1 {name=l47 sig_type=std_logic lab=upper13}
C {devices/lab_pin.sym} 1950 -570 0 1 {name=l48 sig_type=std_logic lab=upper14}
C {devices/lab_pin.sym} 1930 -600 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -600 0 0 {name=R15
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -630 0 1 {name=l50 sig_type=std_logic lab=upper14}
C {devices/lab_pin.sym} 2100 -570 0 1 {name=l51 sig_type=std_logic lab=upper15}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2250 -600 0 0 {name=R16
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2250 -630 0 1 {name=l53 sig_type=std_logic lab=upper15}
C {devices/lab_pin.sym} 2250 -570 0 1 {name=l54 sig_type=std_logic lab=upper16}
C {devices/lab_pin.sym} 2230 -600 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -600 0 0 {name=R17
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -630 0 1 {name=l56 sig_type=std_logic lab=upper16}
C {devices/lab_pin.sym} 2400 -570 0 1 {name=l57 sig_type=std_logic lab=upper17}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2550 -600 0 0 {name=R18
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 -630 0 1 {name=l59 sig_type=std_logic lab=upper17}
C {devices/lab_pin.sym} 2550 -570 0 1 {name=l60 sig_type=std_logic lab=upper18}
C {devices/lab_pin.sym} 2530 -600 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -600 0 0 {name=R19
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -630 0 1 {name=l62 sig_type=std_logic lab=upper18}
C {devices/lab_pin.sym} 2700 -570 0 1 {name=l63 sig_type=std_logic lab=upper19}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2850 -600 0 0 {name=R20
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2850 -630 0 1 {name=l65 sig_type=std_logic lab=upper19}
C {devices/lab_pin.sym} 2850 -570 0 1 {name=l66 sig_type=std_logic lab=upper20}
C {devices/lab_pin.sym} 2830 -600 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -600 0 0 {name=R21
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 -630 0 1 {name=l68 sig_type=std_logic lab=upper20}
C {devices/lab_pin.sym} 3000 -570 0 1 {name=l69 sig_type=std_logic lab=upper21}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 -600 0 0 {name=R22
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3150 -630 0 1 {name=l71 sig_type=std_logic lab=upper21}
C {devices/lab_pin.sym} 3150 -570 0 1 {name=l72 sig_type=std_logic lab=PGTAP}
C {devices/lab_pin.sym} 3130 -600 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {FIXED BOTTOM LEG} -200 -500 0 0 0.4 0.4 {}
T {22 units of L = 70 um, in the layout interleaved with the top leg's} -200 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=R23
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l77 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l78 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -400 0 0 {name=R24
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -430 0 1 {name=l80 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 150 -370 0 1 {name=l81 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -400 0 0 {name=R25
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l83 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l84 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -400 0 0 {name=R26
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -430 0 1 {name=l86 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 450 -370 0 1 {name=l87 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -400 0 0 {name=R27
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l89 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l90 sig_type=std_logic lab=lower5}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 -400 0 0 {name=R28
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -430 0 1 {name=l92 sig_type=std_logic lab=lower5}
C {devices/lab_pin.sym} 750 -370 0 1 {name=l93 sig_type=std_logic lab=lower6}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -400 0 0 {name=R29
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l95 sig_type=std_logic lab=lower6}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l96 sig_type=std_logic lab=lower7}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 -400 0 0 {name=R30
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 -430 0 1 {name=l98 sig_type=std_logic lab=lower7}
C {devices/lab_pin.sym} 1050 -370 0 1 {name=l99 sig_type=std_logic lab=lower8}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -400 0 0 {name=R31
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l101 sig_type=std_logic lab=lower8}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l102 sig_type=std_logic lab=lower9}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 -400 0 0 {name=R32
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1350 -430 0 1 {name=l104 sig_type=std_logic lab=lower9}
C {devices/lab_pin.sym} 1350 -370 0 1 {name=l105 sig_type=std_logic lab=lower10}
C {devices/lab_pin.sym} 1330 -400 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -400 0 0 {name=R33
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l107 sig_type=std_logic lab=lower10}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l108 sig_type=std_logic lab=lower11}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1650 -400 0 0 {name=R34
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1650 -430 0 1 {name=l110 sig_type=std_logic lab=lower11}
C {devices/lab_pin.sym} 1650 -370 0 1 {name=l111 sig_type=std_logic lab=lower12}
C {devices/lab_pin.sym} 1630 -400 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -400 0 0 {name=R35
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l113 sig_type=std_logic lab=lower12}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l114 sig_type=std_logic lab=lower13}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 -400 0 0 {name=R36
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1950 -430 0 1 {name=l116 sig_type=std_logic lab=lower13}
C {devices/lab_pin.sym} 1950 -370 0 1 {name=l117 sig_type=std_logic lab=lower14}
C {devices/lab_pin.sym} 1930 -400 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -400 0 0 {name=R37
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -430 0 1 {name=l119 sig_type=std_logic lab=lower14}
C {devices/lab_pin.sym} 2100 -370 0 1 {name=l120 sig_type=std_logic lab=lower15}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2250 -400 0 0 {name=R38
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2250 -430 0 1 {name=l122 sig_type=std_logic lab=lower15}
C {devices/lab_pin.sym} 2250 -370 0 1 {name=l123 sig_type=std_logic lab=lower16}
C {devices/lab_pin.sym} 2230 -400 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -400 0 0 {name=R39
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -430 0 1 {name=l125 sig_type=std_logic lab=lower16}
C {devices/lab_pin.sym} 2400 -370 0 1 {name=l126 sig_type=std_logic lab=lower17}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2550 -400 0 0 {name=R40
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2550 -430 0 1 {name=l128 sig_type=std_logic lab=lower17}
C {devices/lab_pin.sym} 2550 -370 0 1 {name=l129 sig_type=std_logic lab=lower18}
C {devices/lab_pin.sym} 2530 -400 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -400 0 0 {name=R41
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -430 0 1 {name=l131 sig_type=std_logic lab=lower18}
C {devices/lab_pin.sym} 2700 -370 0 1 {name=l132 sig_type=std_logic lab=lower19}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2850 -400 0 0 {name=R42
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2850 -430 0 1 {name=l134 sig_type=std_logic lab=lower19}
C {devices/lab_pin.sym} 2850 -370 0 1 {name=l135 sig_type=std_logic lab=lower20}
C {devices/lab_pin.sym} 2830 -400 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 -400 0 0 {name=R43
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 -430 0 1 {name=l137 sig_type=std_logic lab=lower20}
C {devices/lab_pin.sym} 3000 -370 0 1 {name=l138 sig_type=std_logic lab=lower21}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3150 -400 0 0 {name=R44
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3150 -430 0 1 {name=l140 sig_type=std_logic lab=lower21}
C {devices/lab_pin.sym} 3150 -370 0 1 {name=l141 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 3130 -400 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {TRIM SEGMENTS} -200 -300 0 0 0.4 0.4 {}
T {Units of L = 70 um, each about 1.5% of VOUT} -200 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -150 0 0 {name=R45
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l143 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l144 sig_type=std_logic lab=segment8_1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -150 0 0 {name=R46
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -180 0 1 {name=l146 sig_type=std_logic lab=segment8_1}
C {devices/lab_pin.sym} 150 -120 0 1 {name=l147 sig_type=std_logic lab=segment8_2}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -150 0 0 {name=R47
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -180 0 1 {name=l149 sig_type=std_logic lab=segment8_2}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l150 sig_type=std_logic lab=segment8_3}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -150 0 0 {name=R48
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -180 0 1 {name=l152 sig_type=std_logic lab=segment8_3}
C {devices/lab_pin.sym} 450 -120 0 1 {name=l153 sig_type=std_logic lab=segment8_4}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -150 0 0 {name=R49
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l155 sig_type=std_logic lab=segment8_4}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l156 sig_type=std_logic lab=segment8_5}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 -150 0 0 {name=R50
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -180 0 1 {name=l158 sig_type=std_logic lab=segment8_5}
C {devices/lab_pin.sym} 750 -120 0 1 {name=l159 sig_type=std_logic lab=segment8_6}
C {devices/lab_pin.sym} 730 -150 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -150 0 0 {name=R51
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l161 sig_type=std_logic lab=segment8_6}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l162 sig_type=std_logic lab=segment8_7}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 -150 0 0 {name=R52
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 -180 0 1 {name=l164 sig_type=std_logic lab=segment8_7}
C {devices/lab_pin.sym} 1050 -120 0 1 {name=l165 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1030 -150 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l167 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l168 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l169 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R53
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l171 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 0 30 0 1 {name=l172 sig_type=std_logic lab=segment4_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 0 0 0 {name=R54
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l174 sig_type=std_logic lab=segment4_1}
C {devices/lab_pin.sym} 150 30 0 1 {name=l175 sig_type=std_logic lab=segment4_2}
C {devices/lab_pin.sym} 130 0 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R55
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l177 sig_type=std_logic lab=segment4_2}
C {devices/lab_pin.sym} 300 30 0 1 {name=l178 sig_type=std_logic lab=segment4_3}
C {devices/lab_pin.sym} 280 0 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 0 0 0 {name=R56
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l180 sig_type=std_logic lab=segment4_3}
C {devices/lab_pin.sym} 450 30 0 1 {name=l181 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 430 0 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l183 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l184 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l185 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 150 0 0 {name=R57
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l187 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 0 180 0 1 {name=l188 sig_type=std_logic lab=segment2_1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 150 0 0 {name=R58
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 120 0 1 {name=l190 sig_type=std_logic lab=segment2_1}
C {devices/lab_pin.sym} 150 180 0 1 {name=l191 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 130 150 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M3
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l193 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l194 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l195 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=R59
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l197 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M4
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l200 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l201 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {Switch widths keep on-resistance under 0.5%
of each segment at ss_cold with a 1.35 V gate.} 1400 -180 0 0 0.25 0.25 {}
T {POWER-GOOD LEG} -200 450 0 0 0.4 0.4 {}
T {A copy of the bottom leg and its trim segments at 0.0309 of their resistance, so that PGTAP reaches FB's
voltage at 97.0% of the trimmed VOUT at every code. Each length includes the strip's end resistance,
about that of 0.97 um of body, and each copy is 0.68 um longer for its switch's on-resistance.} -200 480 0 0 0.25 0.25 {}
T {Native switches, because the leg sits at FB's 0.67 V, where a 1.35 V gate leaves an
nfet_01v8 near threshold (about 3 MOhm for W = 1 um at ss_cold). W = 4 um gives 0.55 to
0.77 kOhm over the corners, 32% of the one-unit copy and 4% of the eight-unit copy.
The copies carry it as extra length, so the share moves by at most 0.04% between codes.} 1400 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R60
L=44.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l204 sig_type=std_logic lab=PGTAP}
C {devices/lab_pin.sym} 0 630 0 1 {name=l205 sig_type=std_logic lab=pg15}
C {devices/lab_pin.sym} -20 600 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 600 0 0 {name=R61
L=17.27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 570 0 1 {name=l207 sig_type=std_logic lab=pg15}
C {devices/lab_pin.sym} 150 630 0 1 {name=l208 sig_type=std_logic lab=pg7}
C {devices/lab_pin.sym} 130 600 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 600 0 0 {name=R62
L=8.49
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 570 0 1 {name=l210 sig_type=std_logic lab=pg7}
C {devices/lab_pin.sym} 300 630 0 1 {name=l211 sig_type=std_logic lab=pg3}
C {devices/lab_pin.sym} 280 600 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 600 0 0 {name=R63
L=4.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 570 0 1 {name=l213 sig_type=std_logic lab=pg3}
C {devices/lab_pin.sym} 450 630 0 1 {name=l214 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 430 600 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 600 0 0 {name=R64
L=1.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 570 0 1 {name=l216 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 600 630 0 1 {name=l217 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 750 0 0 {name=M5
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 720 0 1 {name=l219 sig_type=std_logic lab=pg15}
C {devices/lab_pin.sym} 880 750 0 0 {name=l220 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 920 780 0 1 {name=l221 sig_type=std_logic lab=pg7}
C {devices/lab_pin.sym} 920 750 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1050 750 0 0 {name=M6
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 720 0 1 {name=l223 sig_type=std_logic lab=pg7}
C {devices/lab_pin.sym} 1030 750 0 0 {name=l224 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1070 780 0 1 {name=l225 sig_type=std_logic lab=pg3}
C {devices/lab_pin.sym} 1070 750 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 750 0 0 {name=M7
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l227 sig_type=std_logic lab=pg3}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l228 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l229 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1350 750 0 0 {name=M8
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 720 0 1 {name=l231 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 1330 750 0 0 {name=l232 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1370 780 0 1 {name=l233 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1370 750 0 1 {name=l234 sig_type=std_logic lab=VSS}
