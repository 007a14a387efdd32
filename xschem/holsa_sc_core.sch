v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOLSA switched-capacitor core} -600 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=ta_p}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=ta_n}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=lo_p}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=lo_n}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=sa}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=sa_b}
C {devices/ipin.sym} -600 -420 0 0 {name=p7 lab=sb}
C {devices/ipin.sym} -600 -390 0 0 {name=p8 lab=sb_b}
C {devices/ipin.sym} -600 -360 0 0 {name=p9 lab=dump_a}
C {devices/ipin.sym} -600 -330 0 0 {name=p10 lab=dump_a_b}
C {devices/ipin.sym} -600 -300 0 0 {name=p11 lab=dump_b}
C {devices/ipin.sym} -600 -270 0 0 {name=p12 lab=dump_b_b}
C {devices/ipin.sym} -600 -240 0 0 {name=p13 lab=res_a}
C {devices/ipin.sym} -600 -210 0 0 {name=p14 lab=res_a_b}
C {devices/ipin.sym} -600 -180 0 0 {name=p15 lab=res_b}
C {devices/ipin.sym} -600 -150 0 0 {name=p16 lab=res_b_b}
C {devices/ipin.sym} -600 -120 0 0 {name=p17 lab=vcm}
C {devices/opin.sym} -600 -90 0 0 {name=p18 lab=cb_p}
C {devices/opin.sym} -600 -60 0 0 {name=p19 lab=cb_n}
C {devices/iopin.sym} -600 -30 0 0 {name=p20 lab=vss}
T {LO commutator} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=Mlo_pp
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=ta_p}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {lvt for overdrive at ss_cold, 4u keeps C0 near 7 fF} 60 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -450 0 0 {name=Mlo_pp_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l5 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l6 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l7 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half of its switch, on X} 60 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -600 0 0 {name=Mlo_nm
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=ta_n}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as Mlo_pp} 360 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -450 0 0 {name=Mlo_nm_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l13 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l14 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l15 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l16 sig_type=std_logic lab=vss}
T {half of its switch, on X} 360 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=Mlo_pm
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l17 sig_type=std_logic lab=ta_p}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l18 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l19 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as Mlo_pp} 660 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -450 0 0 {name=Mlo_pm_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l21 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l22 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l23 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l24 sig_type=std_logic lab=vss}
T {half of its switch, on X} 660 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -600 0 0 {name=Mlo_np
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l25 sig_type=std_logic lab=ta_n}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l26 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l27 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as Mlo_pp} 960 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -450 0 0 {name=Mlo_np_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l29 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l30 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l31 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l32 sig_type=std_logic lab=vss}
T {half of its switch, on X} 960 -410 0 0 0.15 0.15 {}
T {side P} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=Ch_p model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l33 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l34 sig_type=std_logic lab=vss}
T {CH 1 pF, 4 units of 11.03 um square} 20 -60 0 0 0.15 0.15 {}
T {bank A} 200 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=Cr_a_p model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l35 sig_type=std_logic lab=bank_a_p}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l36 sig_type=std_logic lab=vss}
T {CR 0.5 pF, 2 units} 220 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=Msa_p
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l37 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l38 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l39 sig_type=std_logic lab=bank_a_p}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {0.37k at ss_cold, Ron CR 0.21 ns} 460 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=Msa_p_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 20 0 1 {name=l41 sig_type=std_logic lab=bank_a_p}
C {devices/lab_pin.sym} 380 50 0 0 {name=l42 sig_type=std_logic lab=sa_b}
C {devices/lab_pin.sym} 420 80 0 1 {name=l43 sig_type=std_logic lab=bank_a_p}
C {devices/lab_pin.sym} 420 50 0 1 {name=l44 sig_type=std_logic lab=vss}
T {half of its switch, on CR} 460 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -100 0 0 {name=Mdump_a_p
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -130 0 1 {name=l45 sig_type=std_logic lab=bank_a_p}
C {devices/lab_pin.sym} 630 -100 0 0 {name=l46 sig_type=std_logic lab=dump_a}
C {devices/lab_pin.sym} 670 -70 0 1 {name=l47 sig_type=std_logic lab=cb_p}
C {devices/lab_pin.sym} 670 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {0.78k at ss_cold, 0.3 ns into CR and CB} 710 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 50 0 0 {name=Mdump_a_p_dummy
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 670 20 0 1 {name=l49 sig_type=std_logic lab=cb_p}
C {devices/lab_pin.sym} 630 50 0 0 {name=l50 sig_type=std_logic lab=dump_a_b}
C {devices/lab_pin.sym} 670 80 0 1 {name=l51 sig_type=std_logic lab=cb_p}
C {devices/lab_pin.sym} 670 50 0 1 {name=l52 sig_type=std_logic lab=vss}
T {half of its switch, on CB, which holds} 710 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=Mres_a_p
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l53 sig_type=std_logic lab=bank_a_p}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l54 sig_type=std_logic lab=res_a}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {0.37k at ss_cold, Ron CR 0.21 ns} 960 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 50 0 0 {name=Mres_a_p_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 20 0 1 {name=l57 sig_type=std_logic lab=bank_a_p}
C {devices/lab_pin.sym} 880 50 0 0 {name=l58 sig_type=std_logic lab=res_a_b}
C {devices/lab_pin.sym} 920 80 0 1 {name=l59 sig_type=std_logic lab=bank_a_p}
C {devices/lab_pin.sym} 920 50 0 1 {name=l60 sig_type=std_logic lab=vss}
T {half of its switch, on CR} 960 90 0 0 0.15 0.15 {}
T {bank B} 1200 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=Cr_b_p model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l61 sig_type=std_logic lab=bank_b_p}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l62 sig_type=std_logic lab=vss}
T {CR 0.5 pF, 2 units} 1220 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=Msb_p
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l63 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l64 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l65 sig_type=std_logic lab=bank_b_p}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l66 sig_type=std_logic lab=vss}
T {0.37k at ss_cold, Ron CR 0.21 ns} 1460 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 50 0 0 {name=Msb_p_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l67 sig_type=std_logic lab=bank_b_p}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l68 sig_type=std_logic lab=sb_b}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l69 sig_type=std_logic lab=bank_b_p}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l70 sig_type=std_logic lab=vss}
T {half of its switch, on CR} 1460 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 -100 0 0 {name=Mdump_b_p
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -130 0 1 {name=l71 sig_type=std_logic lab=bank_b_p}
C {devices/lab_pin.sym} 1630 -100 0 0 {name=l72 sig_type=std_logic lab=dump_b}
C {devices/lab_pin.sym} 1670 -70 0 1 {name=l73 sig_type=std_logic lab=cb_p}
C {devices/lab_pin.sym} 1670 -100 0 1 {name=l74 sig_type=std_logic lab=vss}
T {0.78k at ss_cold, 0.3 ns into CR and CB} 1710 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 50 0 0 {name=Mdump_b_p_dummy
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 20 0 1 {name=l75 sig_type=std_logic lab=cb_p}
C {devices/lab_pin.sym} 1630 50 0 0 {name=l76 sig_type=std_logic lab=dump_b_b}
C {devices/lab_pin.sym} 1670 80 0 1 {name=l77 sig_type=std_logic lab=cb_p}
C {devices/lab_pin.sym} 1670 50 0 1 {name=l78 sig_type=std_logic lab=vss}
T {half of its switch, on CB, which holds} 1710 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -100 0 0 {name=Mres_b_p
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l79 sig_type=std_logic lab=bank_b_p}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l80 sig_type=std_logic lab=res_b}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l81 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l82 sig_type=std_logic lab=vss}
T {0.37k at ss_cold, Ron CR 0.21 ns} 1960 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 50 0 0 {name=Mres_b_p_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 20 0 1 {name=l83 sig_type=std_logic lab=bank_b_p}
C {devices/lab_pin.sym} 1880 50 0 0 {name=l84 sig_type=std_logic lab=res_b_b}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l85 sig_type=std_logic lab=bank_b_p}
C {devices/lab_pin.sym} 1920 50 0 1 {name=l86 sig_type=std_logic lab=vss}
T {half of its switch, on CR} 1960 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -100 0 0 {name=Cb_p model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l87 sig_type=std_logic lab=cb_p}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l88 sig_type=std_logic lab=vss}
T {CB 1 pF, 4 units} 2320 -60 0 0 0.15 0.15 {}
T {side M} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Ch_m model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l89 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 0 430 0 1 {name=l90 sig_type=std_logic lab=vss}
T {CH 1 pF, 4 units of 11.03 um square} 20 440 0 0 0.15 0.15 {}
T {bank A} 200 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=Cr_a_m model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 1 {name=l91 sig_type=std_logic lab=bank_a_m}
C {devices/lab_pin.sym} 200 430 0 1 {name=l92 sig_type=std_logic lab=vss}
T {CR 0.5 pF, 2 units} 220 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=Msa_m
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l93 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 380 400 0 0 {name=l94 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 420 430 0 1 {name=l95 sig_type=std_logic lab=bank_a_m}
C {devices/lab_pin.sym} 420 400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {0.37k at ss_cold, Ron CR 0.21 ns} 460 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 550 0 0 {name=Msa_m_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 520 0 1 {name=l97 sig_type=std_logic lab=bank_a_m}
C {devices/lab_pin.sym} 380 550 0 0 {name=l98 sig_type=std_logic lab=sa_b}
C {devices/lab_pin.sym} 420 580 0 1 {name=l99 sig_type=std_logic lab=bank_a_m}
C {devices/lab_pin.sym} 420 550 0 1 {name=l100 sig_type=std_logic lab=vss}
T {half of its switch, on CR} 460 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 400 0 0 {name=Mdump_a_m
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 670 370 0 1 {name=l101 sig_type=std_logic lab=bank_a_m}
C {devices/lab_pin.sym} 630 400 0 0 {name=l102 sig_type=std_logic lab=dump_a}
C {devices/lab_pin.sym} 670 430 0 1 {name=l103 sig_type=std_logic lab=cb_n}
C {devices/lab_pin.sym} 670 400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {0.78k at ss_cold, 0.3 ns into CR and CB} 710 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 550 0 0 {name=Mdump_a_m_dummy
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 670 520 0 1 {name=l105 sig_type=std_logic lab=cb_n}
C {devices/lab_pin.sym} 630 550 0 0 {name=l106 sig_type=std_logic lab=dump_a_b}
C {devices/lab_pin.sym} 670 580 0 1 {name=l107 sig_type=std_logic lab=cb_n}
C {devices/lab_pin.sym} 670 550 0 1 {name=l108 sig_type=std_logic lab=vss}
T {half of its switch, on CB, which holds} 710 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=Mres_a_m
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 0 1 {name=l109 sig_type=std_logic lab=bank_a_m}
C {devices/lab_pin.sym} 880 400 0 0 {name=l110 sig_type=std_logic lab=res_a}
C {devices/lab_pin.sym} 920 430 0 1 {name=l111 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 920 400 0 1 {name=l112 sig_type=std_logic lab=vss}
T {0.37k at ss_cold, Ron CR 0.21 ns} 960 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 550 0 0 {name=Mres_a_m_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 520 0 1 {name=l113 sig_type=std_logic lab=bank_a_m}
C {devices/lab_pin.sym} 880 550 0 0 {name=l114 sig_type=std_logic lab=res_a_b}
C {devices/lab_pin.sym} 920 580 0 1 {name=l115 sig_type=std_logic lab=bank_a_m}
C {devices/lab_pin.sym} 920 550 0 1 {name=l116 sig_type=std_logic lab=vss}
T {half of its switch, on CR} 960 590 0 0 0.15 0.15 {}
T {bank B} 1200 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=Cr_b_m model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l117 sig_type=std_logic lab=bank_b_m}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l118 sig_type=std_logic lab=vss}
T {CR 0.5 pF, 2 units} 1220 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=Msb_m
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l119 sig_type=std_logic lab=x_m}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l120 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l121 sig_type=std_logic lab=bank_b_m}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l122 sig_type=std_logic lab=vss}
T {0.37k at ss_cold, Ron CR 0.21 ns} 1460 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 550 0 0 {name=Msb_m_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l123 sig_type=std_logic lab=bank_b_m}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l124 sig_type=std_logic lab=sb_b}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l125 sig_type=std_logic lab=bank_b_m}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l126 sig_type=std_logic lab=vss}
T {half of its switch, on CR} 1460 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 400 0 0 {name=Mdump_b_m
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 370 0 1 {name=l127 sig_type=std_logic lab=bank_b_m}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l128 sig_type=std_logic lab=dump_b}
C {devices/lab_pin.sym} 1670 430 0 1 {name=l129 sig_type=std_logic lab=cb_n}
C {devices/lab_pin.sym} 1670 400 0 1 {name=l130 sig_type=std_logic lab=vss}
T {0.78k at ss_cold, 0.3 ns into CR and CB} 1710 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 550 0 0 {name=Mdump_b_m_dummy
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 520 0 1 {name=l131 sig_type=std_logic lab=cb_n}
C {devices/lab_pin.sym} 1630 550 0 0 {name=l132 sig_type=std_logic lab=dump_b_b}
C {devices/lab_pin.sym} 1670 580 0 1 {name=l133 sig_type=std_logic lab=cb_n}
C {devices/lab_pin.sym} 1670 550 0 1 {name=l134 sig_type=std_logic lab=vss}
T {half of its switch, on CB, which holds} 1710 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 400 0 0 {name=Mres_b_m
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l135 sig_type=std_logic lab=bank_b_m}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l136 sig_type=std_logic lab=res_b}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l137 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l138 sig_type=std_logic lab=vss}
T {0.37k at ss_cold, Ron CR 0.21 ns} 1960 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 550 0 0 {name=Mres_b_m_dummy
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l139 sig_type=std_logic lab=bank_b_m}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l140 sig_type=std_logic lab=res_b_b}
C {devices/lab_pin.sym} 1920 580 0 1 {name=l141 sig_type=std_logic lab=bank_b_m}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l142 sig_type=std_logic lab=vss}
T {half of its switch, on CR} 1960 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 400 0 0 {name=Cb_m model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l143 sig_type=std_logic lab=cb_n}
C {devices/lab_pin.sym} 2300 430 0 1 {name=l144 sig_type=std_logic lab=vss}
T {CB 1 pF, 4 units} 2320 440 0 0 0.15 0.15 {}
T {No wire capacitors: the extracted layout (layout/holsa_sc_core.tcl) brings the real ones} 0 800 0 0 0.3 0.3 {}
