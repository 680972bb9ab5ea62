v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
N 20 -70 20 -30 {lab=da}
N 260 -70 260 -30 {lab=da}
N 20 -70 260 -70 {lab=da}
N -40 0 -20 0 {lab=ga}
N 200 0 220 0 {lab=ga}
N 20 0 80 0 {lab=vss}
N 260 0 320 0 {lab=vss}
N 500 -70 500 -30 {lab=db}
N 740 -70 740 -30 {lab=db}
N 500 -70 740 -70 {lab=db}
N 540 0 560 0 {lab=gb}
N 780 0 800 0 {lab=gb}
N 440 0 500 0 {lab=vss}
N 680 0 740 0 {lab=vss}
N 20 30 20 70 {lab=s}
N 260 30 260 70 {lab=s}
N 500 30 500 70 {lab=s}
N 740 30 740 70 {lab=s}
N 20 70 260 70 {lab=s}
N 260 70 500 70 {lab=s}
N 500 70 740 70 {lab=s}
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
C {devices/opin.sym} -200 -220 0 0 {name=p1 lab=da}
C {devices/opin.sym} -200 -190 0 0 {name=p2 lab=db}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=ga}
C {devices/ipin.sym} -200 -130 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=s}
C {devices/iopin.sym} -200 -70 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MA2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 1 {name=MB1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 1 {name=MB2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MD1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MD2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 200 0 0 0 {name=l3 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l6 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 560 0 0 1 {name=l7 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 800 0 0 1 {name=l8 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -20 290 0 0 {name=l12 sig_type=std_logic lab=vss}
