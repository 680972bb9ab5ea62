v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
N 20 -70 20 -30 {lab=vdd}
N 260 -70 260 -30 {lab=vdd}
N 540 -70 540 -30 {lab=vdd}
N 780 -70 780 -30 {lab=vdd}
N 1020 -70 1020 -30 {lab=vdd}
N 20 -70 260 -70 {lab=vdd}
N 260 -70 540 -70 {lab=vdd}
N 540 -70 780 -70 {lab=vdd}
N 780 -70 1020 -70 {lab=vdd}
N -40 0 -20 0 {lab=in}
N 200 0 220 0 {lab=in}
N 480 0 500 0 {lab=in}
N 720 0 740 0 {lab=in}
N 960 0 980 0 {lab=in}
N 20 0 80 0 {lab=vdd}
N 260 0 320 0 {lab=vdd}
N 540 0 600 0 {lab=vdd}
N 780 0 840 0 {lab=vdd}
N 1020 0 1080 0 {lab=vdd}
N 20 30 20 80 {lab=xa}
N 20 80 20 130 {lab=xa}
N 260 30 260 80 {lab=xa}
N 260 80 260 130 {lab=xa}
N 20 80 260 80 {lab=xa}
N 540 30 540 80 {lab=xb}
N 540 80 540 130 {lab=xb}
N 780 30 780 80 {lab=xb}
N 780 80 780 130 {lab=xb}
N 1020 30 1020 80 {lab=xb}
N 1020 80 1020 130 {lab=xb}
N 540 80 780 80 {lab=xb}
N 780 80 1020 80 {lab=xb}
N -40 160 -20 160 {lab=cas}
N 200 160 220 160 {lab=cas}
N 480 160 500 160 {lab=cas}
N 720 160 740 160 {lab=cas}
N 960 160 980 160 {lab=cas}
N 20 160 80 160 {lab=vdd}
N 260 160 320 160 {lab=vdd}
N 540 160 600 160 {lab=vdd}
N 780 160 840 160 {lab=vdd}
N 1020 160 1080 160 {lab=vdd}
N 20 190 20 230 {lab=in}
N 260 190 260 230 {lab=in}
N 20 230 260 230 {lab=in}
N 540 190 540 230 {lab=out}
N 780 190 780 230 {lab=out}
N 1020 190 1020 230 {lab=out}
N 540 230 780 230 {lab=out}
N 780 230 1020 230 {lab=out}
N 20 310 20 350 {lab=vdd}
N 20 350 20 380 {lab=vdd}
N 20 380 20 410 {lab=vdd}
N -20 310 -20 380 {lab=vdd}
N -20 310 20 310 {lab=vdd}
N 20 310 180 310 {lab=vdd}
N 220 310 220 350 {lab=vdd}
N 220 350 220 380 {lab=vdd}
N 220 380 220 410 {lab=vdd}
N 180 310 180 380 {lab=vdd}
N 180 310 220 310 {lab=vdd}
N 220 310 380 310 {lab=vdd}
N 420 310 420 350 {lab=vdd}
N 420 350 420 380 {lab=vdd}
N 420 380 420 410 {lab=vdd}
N 380 310 380 380 {lab=vdd}
N 380 310 420 310 {lab=vdd}
N 420 310 580 310 {lab=vdd}
N 620 310 620 350 {lab=vdd}
N 620 350 620 380 {lab=vdd}
N 620 380 620 410 {lab=vdd}
N 580 310 580 380 {lab=vdd}
N 580 310 620 310 {lab=vdd}
C {devices/ipin.sym} -200 -190 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -160 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 -130 0 0 {name=p3 lab=cas}
C {devices/iopin.sym} -200 -100 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MA2 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MB1 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MB2 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB3 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MCA1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 160 0 0 {name=MCA2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=MCB1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 160 0 0 {name=MCB2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MCB3 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MD1 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 380 0 0 {name=MD2 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 380 0 0 {name=MD3 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 380 0 0 {name=MD4 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 200 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 0 0 0 {name=l4 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 720 0 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 960 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 80 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 20 80 0 0 {name=l12 sig_type=std_logic lab=xa}
C {devices/lab_wire.sym} 540 80 0 0 {name=l13 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -40 160 0 0 {name=l14 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 200 160 0 0 {name=l15 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 480 160 0 0 {name=l16 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 720 160 0 0 {name=l17 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 960 160 0 0 {name=l18 sig_type=std_logic lab=cas}
C {devices/lab_pin.sym} 80 160 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 160 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 160 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 160 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 310 0 0 {name=l26 sig_type=std_logic lab=vdd}
