v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOLSA bias} 0 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {devices/opin.sym} -400 20 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=vbp_in}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=vbn_in}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=vbp_cas}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=vbn_cas}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=vcm}
C {devices/opin.sym} -400 130 0 0 {name=p10 lab=vref}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=vss}
T {pd inverter} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pdb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=pdb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {beta multiplier, K = 4, about 30 uA a branch} 300 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS unit, 0.3 V overdrive} 330 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M4 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 520 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 x M1} 330 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l19 lab=s2}
C {devices/lab_pin.sym} 320 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long L against short-channel drift} 530 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 170 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 480 200 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 520 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=R1 W=0.69 L=6.4 model=res_high_po spiceprefix=X mult=1}
T {sets gm, about 3.5 kohm} 330 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 370 0 0 {name=l25 lab=s2}
C {devices/lab_pin.sym} 300 430 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l27 lab=vss}
T {start-up, NOR of vbn and pd} 800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MS1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up} 830 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l30 lab=sm}
C {devices/lab_pin.sym} 820 0 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MS2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l32 lab=sm}
C {devices/lab_pin.sym} 780 200 0 0 {name=l33 lab=pd}
C {devices/lab_pin.sym} 820 230 0 0 {name=l34 lab=st}
C {devices/lab_pin.sym} 820 200 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l36 lab=st}
C {devices/lab_pin.sym} 980 0 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l40 lab=st}
C {devices/lab_pin.sym} 980 200 0 0 {name=l41 lab=pd}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS5 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {kick into vbp} 1230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l45 lab=st}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l47 lab=vss}
T {power-down clamps} 1500 -120 0 0 0.3 0.3 {}
T {long and narrow, so a short pd pulse barely moves the bias; MC3 short, for the amplifier input gates} 1530 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MC1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l49 lab=pdb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MC2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l52 lab=vbn}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l53 lab=pd}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MC3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l57 lab=pdb}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l58 lab=vbp_in}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MC4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l61 lab=pdb}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l62 lab=vbp_cas}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MC5 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l64 lab=vbn_cas}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l65 lab=pd}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MC6 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l68 lab=vtr}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l69 lab=pd}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MC7 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l72 lab=vbn_in}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l73 lab=pd}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l75 lab=vss}
T {vbp_in: 6 units into 1/8 of Mp_in} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN1 W=24 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {6 x M1} 30 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l76 lab=vbp_in}
C {devices/lab_pin.sym} -20 800 0 0 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPR W=11 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {narrower than the replica, whose drain sits 0.8 V higher} 30 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l81 lab=vbp_in}
C {devices/lab_pin.sym} 20 630 0 0 {name=l82 lab=vbp_in}
C {devices/lab_pin.sym} 20 600 0 0 {name=l83 lab=vdd}
T {cascode biases} 400 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l84 lab=vbp_cas}
C {devices/lab_pin.sym} 380 800 0 0 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 420 830 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MPC W=0.6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-Vt like Mp_cas, at 8 x its density; Mp_in keeps 0.45 V} 430 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l89 lab=vbp_cas}
C {devices/lab_pin.sym} 420 630 0 0 {name=l90 lab=vbp_cas}
C {devices/lab_pin.sym} 420 600 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MP2 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 680 600 0 0 {name=l93 lab=vbp}
C {devices/lab_pin.sym} 720 630 0 0 {name=l94 lab=vbn_cas}
C {devices/lab_pin.sym} 720 600 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MNC W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak diode, Mn_in keeps 0.25 V} 730 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 770 0 0 {name=l96 lab=vbn_cas}
C {devices/lab_pin.sym} 680 800 0 0 {name=l97 lab=vbn_cas}
C {devices/lab_pin.sym} 720 830 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 720 800 0 0 {name=l99 lab=vss}
T {trim reference for the replica} 1000 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MP3 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l101 lab=vbp}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l102 lab=vtr}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNT W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {density of the CMFB diode at balance} 1030 830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l104 lab=vtr}
C {devices/lab_pin.sym} 980 800 0 0 {name=l105 lab=vtr}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l107 lab=vss}
T {replica of one TA half at 1/8} 1400 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MRP W=16 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one Mp_in unit} 1430 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l109 lab=vbp_in}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l110 lab=rpc}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MRT W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one Mt unit at nominal trim} 1630 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l112 lab=rpc}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l113 lab=vtr}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MRPC W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l116 lab=rpc}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l117 lab=vbp_cas}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l118 lab=vbn_in}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MRNC W=12 L=0.3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l120 lab=vbn_in}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l121 lab=vbn_cas}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l122 lab=rnc}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MRN W=36 L=0.25 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one Mn_in unit; gate on the stack output} 1430 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l124 lab=rnc}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l125 lab=vbn_in}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l127 lab=vss}
T {VCM at 0.3 VDD, off in power-down} 2000 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MSW W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l129 lab=pd}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l130 lab=vt}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l131 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2020 800 0 0 {name=RA W=0.69 L=26 model=res_high_po spiceprefix=X mult=1}
T {ratio 0.7, 20 kohm, 90 uA, 4 kohm against the reset current} 2050 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l132 lab=vt}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 1000 0 0 {name=RB W=0.69 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l135 lab=vcm}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1000 0 0 {name=CV W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {3.6 pF, holds VCM through each reset, 15 ns} 2330 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2300 970 0 0 {name=l138 lab=vcm}
C {devices/lab_pin.sym} 2300 1030 0 0 {name=l139 lab=vss}
C {devices/capa.sym} 2600 1000 0 0 {name=cw_vcm value=20f}
T {VCM runs to all eight RES switches} 2630 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 970 0 0 {name=l140 lab=vcm}
C {devices/lab_pin.sym} 2600 1030 0 0 {name=l141 lab=vss}
T {quiet CMFB reference, same ratio, 80 kohm} 2000 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2020 1300 0 0 {name=RC W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
T {no reset current reaches it} 2050 1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l142 lab=vt}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l143 lab=vref}
C {devices/lab_pin.sym} 2000 1300 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 1500 0 0 {name=RD W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l145 lab=vref}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2000 1500 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1500 0 0 {name=CR W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.45 pF against supply ripple} 2330 1500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2300 1470 0 0 {name=l148 lab=vref}
C {devices/lab_pin.sym} 2300 1530 0 0 {name=l149 lab=vss}
