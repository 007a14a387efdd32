v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower buffer} -400 -500 0 0 0.4 0.4 {}
T {Each current source is six units of the bias block's PMOS unit (W=8 L=0.5 nf=2), so keep L=0.5 and the finger width at 4 um.} -400 -440 0 0 0.2 0.2 {}
T {The bias block pulls vb_sf to vdd in power-down, which leaves outp and outn undriven.} -400 -410 0 0 0.2 0.2 {}
T {Wire capacitance comes from the extracted layout (layout/holsa_sf_buffer.tcl), so no cw_* capacitors here.} -400 -380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=vb_sf}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Msrc_p
L=0.5
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=vb_sf}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {6 x 30 uA mirror units, 180 uA, to keep HOLSA-IQ's four followers within 10 mW} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mfol_p
L=0.35
W=160
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=outp}
T {lvt, wide for a low Vsg, 0.47 V on the source at ss_cold} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Msrc_n
L=0.5
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=vb_sf}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {6 x 30 uA mirror units, 180 uA, to keep HOLSA-IQ's four followers within 10 mW} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mfol_n
L=0.35
W=160
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=outn}
T {lvt, wide for a low Vsg, 0.47 V on the source at ss_cold} 460 -20 0 0 0.2 0.2 {}
