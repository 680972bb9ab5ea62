v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
N 20 -70 20 -30 {lab=s}
N 260 -70 260 -30 {lab=s}
N 500 -70 500 -30 {lab=s}
N 740 -70 740 -30 {lab=s}
N 20 -70 260 -70 {lab=s}
N 260 -70 500 -70 {lab=s}
N 500 -70 740 -70 {lab=s}
N -40 0 -20 0 {lab=ga}
N 200 0 220 0 {lab=ga}
N 20 0 80 0 {lab=vdd}
N 260 0 320 0 {lab=vdd}
N 540 0 560 0 {lab=gb}
N 780 0 800 0 {lab=gb}
N 440 0 500 0 {lab=vdd}
N 680 0 740 0 {lab=vdd}
N 20 30 20 70 {lab=da}
N 260 30 260 70 {lab=da}
N 20 70 260 70 {lab=da}
N 500 30 500 70 {lab=db}
N 740 30 740 70 {lab=db}
N 500 70 740 70 {lab=db}
N 20 150 20 190 {lab=vdd}
N 20 190 20 220 {lab=vdd}
N 20 220 20 250 {lab=vdd}
N -20 150 -20 220 {lab=vdd}
N -20 150 20 150 {lab=vdd}
N 20 150 180 150 {lab=vdd}
N 220 150 220 190 {lab=vdd}
N 220 190 220 220 {lab=vdd}
N 220 220 220 250 {lab=vdd}
N 180 150 180 220 {lab=vdd}
N 180 150 220 150 {lab=vdd}
N 220 150 380 150 {lab=vdd}
N 420 150 420 190 {lab=vdd}
N 420 190 420 220 {lab=vdd}
N 420 220 420 250 {lab=vdd}
N 380 150 380 220 {lab=vdd}
N 380 150 420 150 {lab=vdd}
N 420 150 580 150 {lab=vdd}
N 620 150 620 190 {lab=vdd}
N 620 190 620 220 {lab=vdd}
N 620 220 620 250 {lab=vdd}
N 580 150 580 220 {lab=vdd}
N 580 150 620 150 {lab=vdd}
C {devices/opin.sym} -200 -220 0 0 {name=p1 lab=da}
C {devices/opin.sym} -200 -190 0 0 {name=p2 lab=db}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=ga}
C {devices/ipin.sym} -200 -130 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=s}
C {devices/iopin.sym} -200 -70 0 0 {name=p6 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MA2 l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 1 {name=MB1 l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 1 {name=MB2 l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MD1 l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=MD2 l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=MD3 l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MD4 l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 200 0 0 0 {name=l3 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 0 0 1 {name=l6 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 800 0 0 1 {name=l7 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 70 0 0 {name=l10 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 740 70 0 1 {name=l11 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 150 0 0 {name=l12 sig_type=std_logic lab=vdd}
