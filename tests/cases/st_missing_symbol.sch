v {xschem version=3.4.7 file_version=1.2
# =============================================================================
# st_missing_symbol.sch    Cell drawn with a symbol the kit lacks
# =============================================================================
}
G {}
K {}
V {}
S {}
E {}
N -60 0 -20 0 {lab=A}
N 20 -60 20 -30 {lab=Y}
C {ipin.sym} -60 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} 20 -60 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {sg13g2_pr/sg13_hv_nmos_absent.sym} 0 0 0 0 {name=M1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
