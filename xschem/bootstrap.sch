v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -620 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -590 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -560 0 0 {name=p3 lab=bulk}
C {iopin.sym} -300 -530 0 0 {name=p4 lab=track}
C {iopin.sym} -300 -500 0 0 {name=p5 lab=hold}
C {iopin.sym} -300 -470 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -440 0 0 {name=p7 lab=vss}
T {bootstrap capacitor} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -520 0 0 {name=Cboot[20:0] model=cap_mim_m3_1 W=3.725 L=3.725 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -550 0 1 {name=l8 sig_type=std_logic lab=top}
C {lab_pin.sym} 40 -490 0 1 {name=l9 sig_type=std_logic lab=bottom}
T {top plate charge} 200 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -520 0 0 {name=Mcharge
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -490 0 1 {name=l10 sig_type=std_logic lab=top}
C {lab_pin.sym} 220 -520 0 0 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 260 -550 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -520 0 1 {name=l13 sig_type=std_logic lab=top}
T {gate link} 440 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -520 0 0 {name=Mlink
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 -490 0 1 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 460 -520 0 0 {name=l15 sig_type=std_logic lab=link}
C {lab_pin.sym} 500 -550 0 1 {name=l16 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 -520 0 1 {name=l17 sig_type=std_logic lab=top}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -520 0 0 {name=Mlink_reset
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 -490 0 1 {name=l18 sig_type=std_logic lab=link}
C {lab_pin.sym} 700 -520 0 0 {name=l19 sig_type=std_logic lab=track}
C {lab_pin.sym} 740 -550 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -520 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -520 0 0 {name=Mlink_down
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 -550 0 1 {name=l22 sig_type=std_logic lab=link}
C {lab_pin.sym} 940 -520 0 0 {name=l23 sig_type=std_logic lab=track}
C {lab_pin.sym} 980 -490 0 1 {name=l24 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 980 -520 0 1 {name=l25 sig_type=std_logic lab=vss}
T {input to bottom plate} 0 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -260 0 0 {name=Minput
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 60 -290 0 1 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -260 0 0 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 60 -230 0 1 {name=l28 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 60 -260 0 1 {name=l29 sig_type=std_logic lab=vss}
T {hold reset} 200 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -260 0 0 {name=Mbottom
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -290 0 1 {name=l30 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 220 -260 0 0 {name=l31 sig_type=std_logic lab=bottom_drive}
C {lab_pin.sym} 260 -230 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -260 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -260 0 0 {name=Mcascode
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 -290 0 1 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 460 -260 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -230 0 1 {name=l36 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 500 -260 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -260 0 0 {name=Mpull_down
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 -290 0 1 {name=l38 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 700 -260 0 0 {name=l39 sig_type=std_logic lab=hold}
C {lab_pin.sym} 740 -230 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -260 0 1 {name=l41 sig_type=std_logic lab=vss}
T {main switch} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 0 0 0 {name=Mswitch[5:0]
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 60 -30 0 1 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l43 sig_type=std_logic lab=gate}
C {lab_pin.sym} 60 30 0 1 {name=l44 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 0 0 1 {name=l45 sig_type=std_logic lab=bulk}
T {bulk switch} 200 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=Mbulk_tie
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 1 {name=l46 sig_type=std_logic lab=bulk}
C {lab_pin.sym} 220 0 0 0 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} 260 30 0 1 {name=l48 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 0 0 1 {name=l49 sig_type=std_logic lab=bulk}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=Mbulk_hold
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l50 sig_type=std_logic lab=bulk}
C {lab_pin.sym} 460 0 0 0 {name=l51 sig_type=std_logic lab=bottom_drive}
C {lab_pin.sym} 500 30 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l53 sig_type=std_logic lab=vss}
T {bottom plate drive} 440 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 220 0 0 {name=Msense
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 190 0 1 {name=l62 sig_type=std_logic lab=gate}
C {lab_pin.sym} 460 220 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 250 0 1 {name=l64 sig_type=std_logic lab=sense}
C {lab_pin.sym} 500 220 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 220 0 0 {name=Mdrive_track_p
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 190 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 220 0 0 {name=l67 sig_type=std_logic lab=track}
C {lab_pin.sym} 740 250 0 1 {name=l68 sig_type=std_logic lab=drive_stack}
C {lab_pin.sym} 740 220 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 220 0 0 {name=Mdrive_sense_p
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 190 0 1 {name=l70 sig_type=std_logic lab=drive_stack}
C {lab_pin.sym} 940 220 0 0 {name=l71 sig_type=std_logic lab=sense}
C {lab_pin.sym} 980 250 0 1 {name=l72 sig_type=std_logic lab=bottom_drive}
C {lab_pin.sym} 980 220 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 440 0 0 {name=Mdrive_track_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 410 0 1 {name=l74 sig_type=std_logic lab=bottom_drive}
C {lab_pin.sym} 700 440 0 0 {name=l75 sig_type=std_logic lab=track}
C {lab_pin.sym} 740 470 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 440 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 440 0 0 {name=Mdrive_sense_n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 410 0 1 {name=l78 sig_type=std_logic lab=bottom_drive}
C {lab_pin.sym} 940 440 0 0 {name=l79 sig_type=std_logic lab=sense}
C {lab_pin.sym} 980 470 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 440 0 1 {name=l81 sig_type=std_logic lab=vss}
T {capm plate (first terminal) is top, met3 plate is bottom} 0 -590 0 0 0.25 0.25 {}
