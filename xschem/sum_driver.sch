v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -620 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -590 0 0 {name=p2 lab=gate}
C {iopin.sym} -300 -560 0 0 {name=p3 lab=track}
C {iopin.sym} -300 -530 0 0 {name=p4 lab=hold}
C {iopin.sym} -300 -500 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -470 0 0 {name=p6 lab=vss}
T {bootstrap capacitor} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -520 0 0 {name=Cboot[55:0] model=cap_mim_m3_1 W=3.725 L=3.725 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -550 0 1 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 40 -490 0 1 {name=l8 sig_type=std_logic lab=bottom}
T {top plate charge} 200 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -520 0 0 {name=Mcharge
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -490 0 1 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 220 -520 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 260 -550 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -520 0 1 {name=l12 sig_type=std_logic lab=top}
T {gate link} 440 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -520 0 0 {name=Mlink[1:0]
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 -490 0 1 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 460 -520 0 0 {name=l14 sig_type=std_logic lab=link}
C {lab_pin.sym} 500 -550 0 1 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 -520 0 1 {name=l16 sig_type=std_logic lab=top}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -520 0 0 {name=Mlink_reset
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 -490 0 1 {name=l17 sig_type=std_logic lab=link}
C {lab_pin.sym} 700 -520 0 0 {name=l18 sig_type=std_logic lab=track}
C {lab_pin.sym} 740 -550 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -520 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -520 0 0 {name=Mlink_down
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 -550 0 1 {name=l21 sig_type=std_logic lab=link}
C {lab_pin.sym} 940 -520 0 0 {name=l22 sig_type=std_logic lab=track}
C {lab_pin.sym} 980 -490 0 1 {name=l23 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 980 -520 0 1 {name=l24 sig_type=std_logic lab=vss}
T {input to bottom plate} 0 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -260 0 0 {name=Minput[3:0]
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 60 -290 0 1 {name=l25 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -260 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 60 -230 0 1 {name=l27 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 60 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {hold reset} 200 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -260 0 0 {name=Mbottom[1:0]
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -290 0 1 {name=l29 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 220 -260 0 0 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} 260 -230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -260 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -260 0 0 {name=Mcascode[1:0]
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 -290 0 1 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 460 -260 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -230 0 1 {name=l35 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 500 -260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -260 0 0 {name=Mpull_down[1:0]
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 -290 0 1 {name=l37 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 700 -260 0 0 {name=l38 sig_type=std_logic lab=hold}
C {lab_pin.sym} 740 -230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {capm plate (first terminal) is top, met3 plate is bottom} 0 -590 0 0 0.25 0.25 {}
