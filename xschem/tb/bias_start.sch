v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {bias_start: en_bias rises at 0, falls at 400 ns for 100 ns of power-down and rises again at 500 ns.
Each line carries the gates of ota_core (en low) and c_wire of wiring. A unit copy on each current
line, its drain held where the core's unit sources sit, gives the line current.} -200 -260 0 0 0.3 0.3 {}
C {bias.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l1 lab=vddb}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} -120 0 0 0 {name=l3 lab=en_bias}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l4 lab=nbias}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 120 0 0 1 {name=l6 lab=ncas}
C {devices/lab_pin.sym} 120 20 0 1 {name=l7 lab=pcas}
C {devices/lab_pin.sym} 120 40 0 1 {name=l8 lab=pref}
C {ota_core.sym} 600 0 0 0 {name=x2}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l9 lab=vddc}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l10 lab=0}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l11 lab=cm}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l12 lab=cm}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l13 lab=vref}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 lab=0}
C {devices/lab_pin.sym} 480 20 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 480 40 0 0 {name=l16 lab=pbias}
C {devices/lab_pin.sym} 480 60 0 0 {name=l17 lab=ncas}
C {devices/lab_pin.sym} 480 80 0 0 {name=l18 lab=pcas}
C {devices/lab_pin.sym} 480 100 0 0 {name=l19 lab=pref}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l20 lab=outp}
C {devices/lab_pin.sym} 720 20 0 1 {name=l21 lab=outn}
C {devices/vsource.sym} 0 300 0 0 {name=Vddb value="dc \{vdd\}"}
C {devices/lab_pin.sym} 0 270 0 1 {name=l22 lab=vddb}
C {devices/lab_pin.sym} 0 330 0 1 {name=l23 lab=0}
C {devices/vsource.sym} 100 300 0 0 {name=Vddc value="dc \{vdd\}"}
C {devices/lab_pin.sym} 100 270 0 1 {name=l24 lab=vddc}
C {devices/lab_pin.sym} 100 330 0 1 {name=l25 lab=0}
C {devices/vsource.sym} 200 300 0 0 {name=Venb value="pwl(0 0 0.1n \{vdd\} 400n \{vdd\} 400.1n 0 500n 0 500.1n \{vdd\})"}
C {devices/lab_pin.sym} 200 270 0 1 {name=l26 lab=en_bias}
C {devices/lab_pin.sym} 200 330 0 1 {name=l27 lab=0}
C {devices/vsource.sym} 300 300 0 0 {name=Vcm value="dc \{vicm\}"}
C {devices/lab_pin.sym} 300 270 0 1 {name=l28 lab=cm}
C {devices/lab_pin.sym} 300 330 0 1 {name=l29 lab=0}
C {devices/vsource.sym} 400 300 0 0 {name=Vref value="dc \{vref\}"}
C {devices/lab_pin.sym} 400 270 0 1 {name=l30 lab=vref}
C {devices/lab_pin.sym} 400 330 0 1 {name=l31 lab=0}
C {devices/res.sym} 500 300 0 0 {name=Rop value=1G m=1}
C {devices/lab_pin.sym} 500 270 0 1 {name=l32 lab=outp}
C {devices/lab_pin.sym} 500 330 0 1 {name=l33 lab=vref}
C {devices/res.sym} 600 300 0 0 {name=Ron value=1G m=1}
C {devices/lab_pin.sym} 600 270 0 1 {name=l34 lab=outn}
C {devices/lab_pin.sym} 600 330 0 1 {name=l35 lab=vref}
C {devices/capa.sym} 0 500 0 0 {name=Cwn value="\{c_wire\}" m=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=l36 lab=nbias}
C {devices/lab_pin.sym} 0 530 0 1 {name=l37 lab=0}
C {devices/capa.sym} 100 500 0 0 {name=Cwp value="\{c_wire\}" m=1}
C {devices/lab_pin.sym} 100 470 0 1 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 100 530 0 1 {name=l39 lab=0}
C {devices/capa.sym} 200 500 0 0 {name=Cwc value="\{c_wire\}" m=1}
C {devices/lab_pin.sym} 200 470 0 1 {name=l40 lab=ncas}
C {devices/lab_pin.sym} 200 530 0 1 {name=l41 lab=0}
C {devices/capa.sym} 300 500 0 0 {name=Cwpc value="\{c_wire\}" m=1}
C {devices/lab_pin.sym} 300 470 0 1 {name=l42 lab=pcas}
C {devices/lab_pin.sym} 300 530 0 1 {name=l43 lab=0}
C {devices/capa.sym} 400 500 0 0 {name=Cwr value="\{c_wire\}" m=1}
C {devices/lab_pin.sym} 400 470 0 1 {name=l44 lab=pref}
C {devices/lab_pin.sym} 400 530 0 1 {name=l45 lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MSN l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l46 lab=nsense}
C {devices/lab_pin.sym} 580 500 0 0 {name=l47 lab=nbias}
C {devices/lab_pin.sym} 620 530 0 1 {name=l48 lab=0}
C {devices/lab_pin.sym} 620 500 0 1 {name=l49 lab=0}
C {devices/vsource.sym} 700 500 0 0 {name=Vsn value="dc 0.3"}
C {devices/lab_pin.sym} 700 470 0 1 {name=l50 lab=nsense}
C {devices/lab_pin.sym} 700 530 0 1 {name=l51 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MSP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l52 lab=vddc}
C {devices/lab_pin.sym} 780 500 0 0 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 820 530 0 1 {name=l54 lab=psense}
C {devices/lab_pin.sym} 820 500 0 1 {name=l55 lab=vddc}
C {devices/vsource.sym} 900 500 0 0 {name=Vsp value="dc \{vdd - 0.25\}"}
C {devices/lab_pin.sym} 900 470 0 1 {name=l56 lab=psense}
C {devices/lab_pin.sym} 900 530 0 1 {name=l57 lab=0}
C {devices/code_shown.sym} 0 620 0 0 {name=control only_toplevel=false value=".param c_wire=30f
.option method=gear
.control
op
let off_na = -1e9 * i(vddb)
print off_na
tran 0.2n 900n 0 1n
wrdata lines.data v(en_bias) v(vddb) i(vsn) i(vsp) v(ncas) v(pcas) v(pref)
.endc"}
