v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
N 20 -30 20 0 {lab=vss}
N 20 0 20 30 {lab=vss}
N 20 30 20 70 {lab=vss}
N -20 0 -20 70 {lab=vss}
N -20 70 20 70 {lab=vss}
N 220 -70 220 -30 {lab=da}
N 400 -70 400 -30 {lab=da}
N 220 -70 400 -70 {lab=da}
N 160 0 180 0 {lab=ga}
N 340 0 360 0 {lab=ga}
N 220 0 240 0 {lab=vss}
N 400 0 420 0 {lab=vss}
N 540 -70 540 -30 {lab=db}
N 720 -70 720 -30 {lab=db}
N 540 -70 720 -70 {lab=db}
N 580 0 600 0 {lab=gb}
N 760 0 780 0 {lab=gb}
N 520 0 540 0 {lab=vss}
N 700 0 720 0 {lab=vss}
N 220 30 220 70 {lab=s}
N 400 30 400 70 {lab=s}
N 540 30 540 70 {lab=s}
N 720 30 720 70 {lab=s}
N 220 70 400 70 {lab=s}
N 400 70 540 70 {lab=s}
N 540 70 720 70 {lab=s}
N 920 -30 920 0 {lab=vss}
N 920 0 920 30 {lab=vss}
N 920 30 920 70 {lab=vss}
N 960 0 960 70 {lab=vss}
N 920 70 960 70 {lab=vss}
C {devices/opin.sym} -200 -220 0 0 {name=p1 lab=da}
C {devices/opin.sym} -200 -190 0 0 {name=p2 lab=db}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=ga}
C {devices/ipin.sym} -200 -130 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=s}
C {devices/iopin.sym} -200 -70 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MA2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 1 {name=MB1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 1 {name=MB2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 1 {name=MD2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 70 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l2 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 160 0 0 0 {name=l3 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l7 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 600 0 0 1 {name=l8 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 780 0 0 1 {name=l9 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 70 0 0 {name=l12 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 960 70 0 1 {name=l13 sig_type=std_logic lab=vss}
