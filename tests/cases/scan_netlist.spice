* Two-level netlist for the device-voltage scan
.subckt stage IN OUT VSS
XM1 IN IN OUT IN sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd = {2 * (W + 0.29)}
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
CWIRE OUT VSS 2f
.ends
.subckt top A B VSS
x1 A mid VSS stage
x2 mid B VSS stage
.ends
