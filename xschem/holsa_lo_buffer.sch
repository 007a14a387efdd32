v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer} -400 -800 0 0 0.4 0.4 {}
T {Each arm has four stages (the pass gate counts as one), so every output edge passes two pull-ups and two pull-downs and the crossing holds over corners.} -400 -740 0 0 0.2 0.2 {}
T {Keep both arms identical from stage 2 on, and retune the pass gate against p1 only.} -400 -710 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=lo}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=lo_p}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=lo_n}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=clk}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mp_in1
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 20 -570 0 0 {name=l1 sig_type=std_logic lab=lo_bar}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {small load on the 50 ohm source} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=Mn_in1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l5 sig_type=std_logic lab=lo_bar}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input stage, 100 ps edges} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mp_in2
L=0.15
W=1.68
nf=1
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
C {devices/lab_pin.sym} 20 -170 0 0 {name=l9 sig_type=std_logic lab=lo_buf}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=lo_bar}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives both arms} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=Mn_in2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l13 sig_type=std_logic lab=lo_buf}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l14 sig_type=std_logic lab=lo_bar}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l16 sig_type=std_logic lab=vss}
T {drives both arms} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=Mp_p1
L=0.15
W=1.0
nf=1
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
C {devices/lab_pin.sym} 420 -570 0 0 {name=l17 sig_type=std_logic lab=arm_p1}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l18 sig_type=std_logic lab=lo_buf}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {matched to the pass gate} 460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=Mn_p1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l21 sig_type=std_logic lab=arm_p1}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l22 sig_type=std_logic lab=lo_buf}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -440 0 0 {name=l24 sig_type=std_logic lab=vss}
T {lo_p arm, stage 1} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=Mp_p2
L=0.15
W=1.28
nf=1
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
C {devices/lab_pin.sym} 820 -570 0 0 {name=l25 sig_type=std_logic lab=arm_p2}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l26 sig_type=std_logic lab=arm_p1}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {same as lo_n arm stage 2} 860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -440 0 0 {name=Mn_p2
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l29 sig_type=std_logic lab=arm_p2}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l30 sig_type=std_logic lab=arm_p1}
C {devices/lab_pin.sym} 820 -410 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -440 0 0 {name=l32 sig_type=std_logic lab=vss}
T {lo_p arm, stage 2} 860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mn_pass
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l33 sig_type=std_logic lab=lo_buf}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l35 sig_type=std_logic lab=arm_n1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {always-on pass gate} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=Mp_pass
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 420 190 0 0 {name=l37 sig_type=std_logic lab=arm_n1}
C {devices/lab_pin.sym} 380 160 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 130 0 0 {name=l39 sig_type=std_logic lab=lo_buf}
C {devices/lab_pin.sym} 420 160 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {pass gate, rise matched to p1 fall} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mp_n2
L=0.15
W=1.28
nf=1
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
C {devices/lab_pin.sym} 820 30 0 0 {name=l41 sig_type=std_logic lab=arm_n2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=arm_n1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {same as lo_p arm stage 2} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=Mn_n2
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 130 0 0 {name=l45 sig_type=std_logic lab=arm_n2}
C {devices/lab_pin.sym} 780 160 0 0 {name=l46 sig_type=std_logic lab=arm_n1}
C {devices/lab_pin.sym} 820 190 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 160 0 0 {name=l48 sig_type=std_logic lab=vss}
T {lo_n arm, stage 2} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=Mpa_p
L=0.15
W=2.1
nf=1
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
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l49 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l50 sig_type=std_logic lab=arm_p2}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {forces lo_p low in pd} 1260 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=Mpb_p
L=0.15
W=2.1
nf=1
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
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l53 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l54 sig_type=std_logic lab=pd_bar}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {pd pull-up} 1460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -440 0 0 {name=Mna_p
L=0.15
W=2.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l57 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l58 sig_type=std_logic lab=arm_p2}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l59 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 1220 -440 0 0 {name=l60 sig_type=std_logic lab=vss}
T {series pair, wide to match rise} 1260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=Mnb_p
L=0.15
W=2.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l61 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l62 sig_type=std_logic lab=pd_bar}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l64 sig_type=std_logic lab=vss}
T {pd_bar foot} 1260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mpa_n
L=0.15
W=2.1
nf=1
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
C {devices/lab_pin.sym} 1220 30 0 0 {name=l65 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 sig_type=std_logic lab=arm_n2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {forces lo_n low in pd} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mpb_n
L=0.15
W=2.1
nf=1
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
C {devices/lab_pin.sym} 1420 30 0 0 {name=l69 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l70 sig_type=std_logic lab=pd_bar}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {pd pull-up} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=Mna_n
L=0.15
W=2.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l73 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l74 sig_type=std_logic lab=arm_n2}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l75 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l76 sig_type=std_logic lab=vss}
T {series pair, wide to match rise} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=Mnb_n
L=0.15
W=2.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l77 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l78 sig_type=std_logic lab=pd_bar}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l80 sig_type=std_logic lab=vss}
T {pd_bar foot} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -600 0 0 {name=Mp_out_p
L=0.15
W=8.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l81 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l82 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {hvt keeps pd leakage low} 1860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -440 0 0 {name=Mn_out_p
L=0.15
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -470 0 0 {name=l85 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1780 -440 0 0 {name=l86 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1820 -410 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -440 0 0 {name=l88 sig_type=std_logic lab=vss}
T {60 fF of switch gates} 1860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=Mp_out_n
L=0.15
W=8.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l89 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l90 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {hvt keeps pd leakage low} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=Mn_out_n
L=0.15
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l93 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l94 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l96 sig_type=std_logic lab=vss}
T {60 fF of switch gates} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mp_pd
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 830 0 0 {name=l97 sig_type=std_logic lab=pd_bar}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 770 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {minimum size} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=Mn_pd
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 930 0 0 {name=l101 sig_type=std_logic lab=pd_bar}
C {devices/lab_pin.sym} -20 960 0 0 {name=l102 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 990 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l104 sig_type=std_logic lab=vss}
T {pd inverter, static} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=Mp_clk1
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 420 830 0 0 {name=l105 sig_type=std_logic lab=clk_bar}
C {devices/lab_pin.sym} 380 800 0 0 {name=l106 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 420 770 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {small, lo input} 460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=Mn_clk1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 930 0 0 {name=l109 sig_type=std_logic lab=clk_bar}
C {devices/lab_pin.sym} 380 960 0 0 {name=l110 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 420 990 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l112 sig_type=std_logic lab=vss}
T {clk branch, own input} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=Mp_clk2
L=0.15
W=2.0
nf=1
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
C {devices/lab_pin.sym} 820 830 0 0 {name=l113 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 780 800 0 0 {name=l114 sig_type=std_logic lab=clk_bar}
C {devices/lab_pin.sym} 820 770 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 800 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {not gated by pd} 860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=Mn_clk2
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 930 0 0 {name=l117 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 780 960 0 0 {name=l118 sig_type=std_logic lab=clk_bar}
C {devices/lab_pin.sym} 820 990 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 960 0 0 {name=l120 sig_type=std_logic lab=vss}
T {40 fF of clock pins} 860 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 400 0 0 {name=cw_lo_p
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 370 0 0 {name=l121 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 2200 430 0 0 {name=l122 sig_type=std_logic lab=vss}
T {about 80 um to the switches} 2230 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 400 0 0 {name=cw_lo_n
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l123 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l124 sig_type=std_logic lab=vss}
T {about 80 um to the switches} 2430 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 400 0 0 {name=cw_clk
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l125 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l126 sig_type=std_logic lab=vss}
T {about 50 um to the logic} 2630 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 400 0 0 {name=cw_lo_buf
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l127 sig_type=std_logic lab=lo_buf}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l128 sig_type=std_logic lab=vss}
T {fanout to both arms} 2830 390 0 0 0.2 0.2 {}
