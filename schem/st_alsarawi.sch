v {xschem version=3.4.7 file_version=1.2
# =============================================================================
# st_alsarawi.sch    Al-Sarawi low-power Schmitt trigger, inverting
# =============================================================================
}
G {}
K {function="!A"}
V {}
S {}
E {}
T {input pair M1, M2 on the inner rails vn and vp} -120 -600 0 0 0.3 0.3 {}
T {second inverter M3, M4 from Y to vcn} 240 -420 0 0 0.3 0.3 {}
T {M2 and M4 sit in an n-well of their own on vp} 240 -200 0 0 0.25 0.25 {}
T {alpha1 = sqrt(beta2/beta1) = 0.444 with KP_p/KP_n = 0.395 (tt, 27 C, L = 0.45 um)} 240 -40 0 0 0.25 0.25 {}
T {alpha2 = sqrt(beta5/beta1) = 3.58} 240 -10 0 0 0.25 0.25 {}
T {alpha3 = sqrt(beta6/beta2) = 5.06} 240 20 0 0 0.25 0.25 {}
T {well and body ties} -140 230 0 0 0.3 0.3 {}
T {iovss guard band} 200 230 0 0 0.3 0.3 {}
T {vss guard band} 440 230 0 0 0.3 0.3 {}
N 20 -510 20 -540 {lab=iovdd}
N 20 -450 20 -420 {lab=vp}
N -20 -480 -60 -480 {lab=vcn}
N 20 -480 60 -480 {lab=well}
N 20 -330 20 -360 {lab=vp}
N 20 -270 20 -240 {lab=Y}
N -20 -300 -60 -300 {lab=A}
N 20 -300 60 -300 {lab=wellp}
N 20 -150 20 -180 {lab=Y}
N 20 -90 20 -60 {lab=vn}
N -20 -120 -60 -120 {lab=A}
N 20 -120 60 -120 {lab=sub!}
N 20 30 20 0 {lab=vn}
N 20 90 20 120 {lab=iovss}
N -20 60 -60 60 {lab=vcn}
N 20 60 60 60 {lab=sub!}
N 340 -330 340 -360 {lab=vp}
N 340 -270 340 -240 {lab=vcn}
N 300 -300 260 -300 {lab=Y}
N 340 -300 380 -300 {lab=wellp}
N 340 -150 340 -180 {lab=vcn}
N 340 -90 340 -60 {lab=vn}
N 300 -120 260 -120 {lab=Y}
N 340 -120 380 -120 {lab=sub!}
N -100 310 -100 330 {lab=iovdd}
N -100 390 -100 410 {lab=well}
N 0 310 0 330 {lab=vp}
N 0 390 0 410 {lab=wellp}
N 100 310 100 330 {lab=iovss}
N 100 390 100 410 {lab=sub!}
N 240 310 240 330 {lab=iovss}
N 240 390 240 410 {lab=sub!}
N 340 310 340 330 {lab=iovss}
N 340 390 340 410 {lab=sub!}
N 480 310 480 330 {lab=vss}
N 480 390 480 410 {lab=sub!}
N 580 310 580 330 {lab=vss}
N 580 390 580 410 {lab=sub!}
C {ipin.sym} -200 -640 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} -120 -640 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} -280 -700 0 1 {name=p3 lab=iovdd sim_pinnumber=3}
C {iopin.sym} -280 -670 0 1 {name=p4 lab=iovss sim_pinnumber=4}
C {iopin.sym} -280 -640 0 1 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} -280 -610 0 1 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=M6
l=0.45u
w=64u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M2
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=M1
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M5
l=0.45u
w=64u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -300 0 0 {name=M4
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -120 0 0 {name=M3
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/ntap1.sym} -100 360 0 0 {name=R1
model=ntap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {sg13g2_pr/ntap1.sym} 0 360 0 0 {name=R7
model=ntap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {sg13g2_pr/ptap1.sym} 100 360 0 0 {name=R2
model=ptap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {sg13g2_pr/ptap1.sym} 240 360 0 0 {name=R3
model=ptap1
spiceprefix=X
w=2e-6
l=75.17e-6
}
C {sg13g2_pr/ptap1.sym} 340 360 0 0 {name=R4
model=ptap1
spiceprefix=X
w=2e-6
l=75.17e-6
}
C {sg13g2_pr/ptap1.sym} 480 360 0 0 {name=R5
model=ptap1
spiceprefix=X
w=2e-6
l=0.3e-6
}
C {sg13g2_pr/ptap1.sym} 580 360 0 0 {name=R6
model=ptap1
spiceprefix=X
w=2e-6
l=0.3e-6
}
C {lab_pin.sym} 20 -540 3 1 {name=l1 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 20 -420 1 1 {name=l2 sig_type=std_logic lab=vp}
C {lab_pin.sym} -60 -480 0 0 {name=l3 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 60 -480 2 0 {name=l4 sig_type=std_logic lab=well}
C {lab_pin.sym} 20 -360 3 1 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 -240 1 1 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} -60 -300 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -300 2 0 {name=l8 sig_type=std_logic lab=wellp}
C {lab_pin.sym} 20 -180 3 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -60 1 1 {name=l10 sig_type=std_logic lab=vn}
C {lab_pin.sym} -60 -120 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -120 2 0 {name=l12 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 20 0 3 1 {name=l13 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 120 1 1 {name=l14 sig_type=std_logic lab=iovss}
C {lab_pin.sym} -60 60 0 0 {name=l15 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 60 60 2 0 {name=l16 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 340 -360 3 1 {name=l17 sig_type=std_logic lab=vp}
C {lab_pin.sym} 340 -240 1 1 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 260 -300 0 0 {name=l19 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 -300 2 0 {name=l20 sig_type=std_logic lab=wellp}
C {lab_pin.sym} 340 -180 3 1 {name=l21 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 340 -60 1 1 {name=l22 sig_type=std_logic lab=vn}
C {lab_pin.sym} 260 -120 0 0 {name=l23 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 -120 2 0 {name=l24 sig_type=std_logic lab=sub!}
C {lab_pin.sym} -100 310 3 1 {name=l25 sig_type=std_logic lab=iovdd}
C {lab_pin.sym} -100 410 1 1 {name=l26 sig_type=std_logic lab=well}
C {lab_pin.sym} 0 310 3 1 {name=l27 sig_type=std_logic lab=vp}
C {lab_pin.sym} 0 410 1 1 {name=l28 sig_type=std_logic lab=wellp}
C {lab_pin.sym} 100 310 3 1 {name=l29 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 100 410 1 1 {name=l30 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 240 310 3 1 {name=l31 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 240 410 1 1 {name=l32 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 340 310 3 1 {name=l33 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 340 410 1 1 {name=l34 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 480 310 3 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 410 1 1 {name=l36 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 580 310 3 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 410 1 1 {name=l38 sig_type=std_logic lab=sub!}
