v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
N 20 -230 20 -190 {lab=in}
N 300 -230 300 -190 {lab=out}
N 540 -230 540 -190 {lab=out}
N 300 -230 540 -230 {lab=out}
N -40 -160 -20 -160 {lab=cas}
N 240 -160 260 -160 {lab=cas}
N 480 -160 500 -160 {lab=cas}
N 20 -160 80 -160 {lab=vss}
N 300 -160 360 -160 {lab=vss}
N 540 -160 600 -160 {lab=vss}
N 20 -130 20 -80 {lab=xa}
N 20 -80 20 -30 {lab=xa}
N 300 -130 300 -80 {lab=xb}
N 300 -80 300 -30 {lab=xb}
N 540 -130 540 -80 {lab=xb}
N 540 -80 540 -30 {lab=xb}
N 300 -80 540 -80 {lab=xb}
N -40 0 -20 0 {lab=in}
N 240 0 260 0 {lab=in}
N 480 0 500 0 {lab=in}
N 20 0 80 0 {lab=vss}
N 300 0 360 0 {lab=vss}
N 540 0 600 0 {lab=vss}
N 20 30 20 70 {lab=vss}
N 300 30 300 70 {lab=vss}
N 540 30 540 70 {lab=vss}
N 20 70 300 70 {lab=vss}
N 300 70 540 70 {lab=vss}
N 20 190 20 220 {lab=vss}
N 20 220 20 250 {lab=vss}
N 20 250 20 290 {lab=vss}
N -20 220 -20 290 {lab=vss}
N -20 290 20 290 {lab=vss}
N 20 290 180 290 {lab=vss}
N 220 190 220 220 {lab=vss}
N 220 220 220 250 {lab=vss}
N 220 250 220 290 {lab=vss}
N 180 220 180 290 {lab=vss}
N 180 290 220 290 {lab=vss}
N 220 290 380 290 {lab=vss}
N 420 190 420 220 {lab=vss}
N 420 220 420 250 {lab=vss}
N 420 250 420 290 {lab=vss}
N 380 220 380 290 {lab=vss}
N 380 290 420 290 {lab=vss}
N 420 290 580 290 {lab=vss}
N 620 190 620 220 {lab=vss}
N 620 220 620 250 {lab=vss}
N 620 250 620 290 {lab=vss}
N 580 220 580 290 {lab=vss}
N 580 290 620 290 {lab=vss}
C {devices/ipin.sym} -200 -340 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -310 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 -280 0 0 {name=p3 lab=cas}
C {devices/iopin.sym} -200 -250 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MB1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB2 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MCA1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -160 0 0 {name=MCB1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -160 0 0 {name=MCB2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MD1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MD2 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MD3 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MD4 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l3 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l4 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l5 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 80 -160 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 20 -80 0 0 {name=l9 sig_type=std_logic lab=xa}
C {devices/lab_wire.sym} 300 -80 0 0 {name=l10 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 240 0 0 0 {name=l12 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 0 0 0 {name=l13 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 80 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 70 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 290 0 0 {name=l18 sig_type=std_logic lab=vss}
