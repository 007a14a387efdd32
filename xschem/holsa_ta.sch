v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOLSA transconductance amplifier} 0 -400 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=rfp}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=rfn}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=ta_p}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=ta_n}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=vbp_in}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=vbn_in}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=vbp_cas}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=vbn_cas}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=vref}
C {devices/opin.sym} -400 240 0 0 {name=p13 lab=trim_d}
C {devices/ipin.sym} -400 260 0 0 {name=p14 lab=trim_g}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=vss}
T {half on rfp} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCPp W=25 L=28 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {Ccp, 2.8 pF against 60 fF of gate, two 25 x 28 um units (the MIM generator stops at 30 um)} 30 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lp1 lab=gp_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=lp2 lab=rfp}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RBPp W=0.69 L=5.3 model=res_high_po spiceprefix=X mult=1}
T {Rbp, 9 kohm, 28 ns with Ccp} 30 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 170 0 0 {name=lp3 lab=vbp_in}
C {devices/lab_pin.sym} 0 230 0 0 {name=lp4 lab=gp_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=lp5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPp W=16 L=0.25 nf=1 mult=8 model=pfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {Mp_in, 8 replica units, 1.2 mA} 330 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lp6 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=lp7 lab=gp_p}
C {devices/lab_pin.sym} 320 30 0 0 {name=lp8 lab=pc_p}
C {devices/lab_pin.sym} 320 0 0 0 {name=lp9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MTp W=2 L=0.5 nf=1 mult=8 model=nfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {Mt, trim sink, 8 x the CMFB diode, long L for low gm and noise} 630 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 70 0 0 {name=lp10 lab=pc_p}
C {devices/lab_pin.sym} 580 100 0 0 {name=lp11 lab=trim_g}
C {devices/lab_pin.sym} 620 130 0 0 {name=lp12 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=lp13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MPCp W=8 L=0.5 nf=1 mult=8 model=pfet_01v8_lvt nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {Mp_cas, units as in the replica} 330 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=lp14 lab=pc_p}
C {devices/lab_pin.sym} 280 200 0 0 {name=lp15 lab=vbp_cas}
C {devices/lab_pin.sym} 320 230 0 0 {name=lp16 lab=ta_p}
C {devices/lab_pin.sym} 320 200 0 0 {name=lp17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNCp W=12 L=0.3 nf=3 mult=8 model=nfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {Mn_cas, shared drains keep C0 low} 330 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=lp18 lab=ta_p}
C {devices/lab_pin.sym} 280 400 0 0 {name=lp19 lab=vbn_cas}
C {devices/lab_pin.sym} 320 430 0 0 {name=lp20 lab=nc_p}
C {devices/lab_pin.sym} 320 400 0 0 {name=lp21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNp W=36 L=0.25 nf=9 mult=8 model=nfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {Mn_in, 8 replica units, 1.4 mA at tt, wide for gm/Id 15 and low channel noise} 330 630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 0 {name=lp22 lab=nc_p}
C {devices/lab_pin.sym} 280 600 0 0 {name=lp23 lab=gn_p}
C {devices/lab_pin.sym} 320 630 0 0 {name=lp24 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=lp25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RBNp W=0.69 L=5.3 model=res_high_po spiceprefix=X mult=1}
T {Rbn, as Rbp} 30 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=lp26 lab=vbn_in}
C {devices/lab_pin.sym} 0 630 0 0 {name=lp27 lab=gn_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=lp28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CCNp W=25 L=28 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {Ccn, as Ccp; bottom plate on the pin} 30 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 770 0 0 {name=lp29 lab=gn_p}
C {devices/lab_pin.sym} 0 830 0 0 {name=lp30 lab=rfp}
T {half on rfn} 1200 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CCPn W=25 L=28 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {Ccp, 2.8 pF against 60 fF of gate, two 25 x 28 um units (the MIM generator stops at 30 um)} 1230 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=ln1 lab=gp_n}
C {devices/lab_pin.sym} 1200 30 0 0 {name=ln2 lab=rfn}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RBPn W=0.69 L=5.3 model=res_high_po spiceprefix=X mult=1}
T {Rbp, 9 kohm, 28 ns with Ccp} 1230 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 170 0 0 {name=ln3 lab=vbp_in}
C {devices/lab_pin.sym} 1200 230 0 0 {name=ln4 lab=gp_n}
C {devices/lab_pin.sym} 1180 200 0 0 {name=ln5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPn W=16 L=0.25 nf=1 mult=8 model=pfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {Mp_in, 8 replica units, 1.2 mA} 1530 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=ln6 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=ln7 lab=gp_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=ln8 lab=pc_n}
C {devices/lab_pin.sym} 1520 0 0 0 {name=ln9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MTn W=2 L=0.5 nf=1 mult=8 model=nfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {Mt, trim sink, 8 x the CMFB diode, long L for low gm and noise} 1830 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 70 0 0 {name=ln10 lab=pc_n}
C {devices/lab_pin.sym} 1780 100 0 0 {name=ln11 lab=trim_g}
C {devices/lab_pin.sym} 1820 130 0 0 {name=ln12 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=ln13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MPCn W=8 L=0.5 nf=1 mult=8 model=pfet_01v8_lvt nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {Mp_cas, units as in the replica} 1530 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 0 {name=ln14 lab=pc_n}
C {devices/lab_pin.sym} 1480 200 0 0 {name=ln15 lab=vbp_cas}
C {devices/lab_pin.sym} 1520 230 0 0 {name=ln16 lab=ta_n}
C {devices/lab_pin.sym} 1520 200 0 0 {name=ln17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNCn W=12 L=0.3 nf=3 mult=8 model=nfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {Mn_cas, shared drains keep C0 low} 1530 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=ln18 lab=ta_n}
C {devices/lab_pin.sym} 1480 400 0 0 {name=ln19 lab=vbn_cas}
C {devices/lab_pin.sym} 1520 430 0 0 {name=ln20 lab=nc_n}
C {devices/lab_pin.sym} 1520 400 0 0 {name=ln21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNn W=36 L=0.25 nf=9 mult=8 model=nfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {Mn_in, 8 replica units, 1.4 mA at tt, wide for gm/Id 15 and low channel noise} 1530 630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=ln22 lab=nc_n}
C {devices/lab_pin.sym} 1480 600 0 0 {name=ln23 lab=gn_n}
C {devices/lab_pin.sym} 1520 630 0 0 {name=ln24 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 0 {name=ln25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RBNn W=0.69 L=5.3 model=res_high_po spiceprefix=X mult=1}
T {Rbn, as Rbp} 1230 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 570 0 0 {name=ln26 lab=vbn_in}
C {devices/lab_pin.sym} 1200 630 0 0 {name=ln27 lab=gn_n}
C {devices/lab_pin.sym} 1180 600 0 0 {name=ln28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CCNn W=25 L=28 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {Ccn, as Ccp; bottom plate on the pin} 1230 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 770 0 0 {name=ln29 lab=gn_n}
C {devices/lab_pin.sym} 1200 830 0 0 {name=ln30 lab=rfn}
T {common-mode feedback} 2600 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MTL W=16 L=0.5 nf=4 mult=1 model=pfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {tail, 2 bias units, 60 uA} 2630 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=lc1 lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=lc2 lab=vbp}
C {devices/lab_pin.sym} 2620 30 0 0 {name=lc3 lab=tail}
C {devices/lab_pin.sym} 2620 0 0 0 {name=lc4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 200 0 0 {name=MSP W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {senses ta_p; low Vt leaves the tail 0.4 V at 1.62 V} 2630 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 170 0 0 {name=lc5 lab=tail}
C {devices/lab_pin.sym} 2580 200 0 0 {name=lc6 lab=ta_p}
C {devices/lab_pin.sym} 2620 230 0 0 {name=lc7 lab=sense}
C {devices/lab_pin.sym} 2620 200 0 0 {name=lc8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 200 0 0 {name=MSN W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
C {devices/lab_pin.sym} 2920 170 0 0 {name=lc9 lab=tail}
C {devices/lab_pin.sym} 2880 200 0 0 {name=lc10 lab=ta_n}
C {devices/lab_pin.sym} 2920 230 0 0 {name=lc11 lab=sense}
C {devices/lab_pin.sym} 2920 200 0 0 {name=lc12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 200 0 0 {name=MR W=12 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {reference side, 2 x MSP} 3230 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 170 0 0 {name=lc13 lab=tail}
C {devices/lab_pin.sym} 3180 200 0 0 {name=lc14 lab=vref}
C {devices/lab_pin.sym} 3220 230 0 0 {name=lc15 lab=trim_d}
C {devices/lab_pin.sym} 3220 200 0 0 {name=lc16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MDL W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {matches the sense pair's drain to MR's} 2630 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 370 0 0 {name=lc17 lab=sense}
C {devices/lab_pin.sym} 2580 400 0 0 {name=lc18 lab=sense}
C {devices/lab_pin.sym} 2620 430 0 0 {name=lc19 lab=vss}
C {devices/lab_pin.sym} 2620 400 0 0 {name=lc20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MDN W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
T {trim diode, one Mt unit, so the trim gain is 8} 3230 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3220 370 0 0 {name=lc21 lab=trim_d}
C {devices/lab_pin.sym} 3180 400 0 0 {name=lc22 lab=trim_d}
C {devices/lab_pin.sym} 3220 430 0 0 {name=lc23 lab=vss}
C {devices/lab_pin.sym} 3220 400 0 0 {name=lc24 lab=vss}
