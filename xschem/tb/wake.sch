v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {wake: from full power-down en_bias rises at 0 and en at 200 ns, with both outputs held at the
first preset until that edge; both enables fall at 320 ns and the outputs are held at the other rail;
en_bias rises again at 420 ns and en at 620 ns. first_preset is 0 (vss first) or 1 (vdd first).
The preset switches close while en is low and open at its edge. The harness's own enables are
left on idle nets, and the run goes 1 ns past the second window so that it still holds the
window counted from the measured edge.} -400 -300 0 0 0.3 0.3 {}
C {tb/harness.sym} -400 0 0 0 {name=x2}
C {devices/lab_pin.sym} -280 -100 0 1 {name=h1 lab=vdd}
C {devices/lab_pin.sym} -280 -80 0 1 {name=h2 lab=inp}
C {devices/lab_pin.sym} -280 -60 0 1 {name=h3 lab=inn}
C {devices/lab_pin.sym} -280 -40 0 1 {name=h4 lab=outp}
C {devices/lab_pin.sym} -280 -20 0 1 {name=h5 lab=outn}
C {devices/lab_pin.sym} -280 0 0 1 {name=h6 lab=vref}
C {devices/lab_pin.sym} -280 20 0 1 {name=h7 lab=en_idle}
C {devices/lab_pin.sym} -280 40 0 1 {name=h8 lab=en_bias_idle}
C {devices/lab_pin.sym} -280 60 0 1 {name=h9 lab=fb}
C {devices/lab_pin.sym} -280 80 0 1 {name=h10 lab=fb}
C {devices/lab_pin.sym} -280 100 0 1 {name=h11 lab=drive}
C {ota.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -120 -80 0 0 {name=d1 lab=vdd}
C {devices/lab_pin.sym} -120 -60 0 0 {name=d2 lab=0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=d3 lab=inp}
C {devices/lab_pin.sym} -120 -20 0 0 {name=d4 lab=inn}
C {devices/lab_pin.sym} -120 0 0 0 {name=d5 lab=vref}
C {devices/lab_pin.sym} -120 20 0 0 {name=d6 lab=en}
C {devices/lab_pin.sym} -120 40 0 0 {name=d7 lab=en_bias}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l32 lab=outp}
C {devices/lab_pin.sym} 120 20 0 1 {name=l33 lab=outn}
C {devices/vsource.sym} 300 200 0 0 {name=Vdrive value="dc 0"}
C {devices/lab_pin.sym} 300 170 0 1 {name=l40 lab=drive}
C {devices/lab_pin.sym} 300 230 0 1 {name=l41 lab=0}
C {devices/vsource.sym} 400 200 0 0 {name=Ven value="pwl(0 0 200n 0 200.1n \{vdd\} 320n \{vdd\} 320.1n 0 620n 0 620.1n \{vdd\})"}
C {devices/lab_pin.sym} 400 170 0 1 {name=l42 lab=en}
C {devices/lab_pin.sym} 400 230 0 1 {name=l43 lab=0}
C {devices/vsource.sym} 500 200 0 0 {name=Venb value="pwl(0 0 0.1n \{vdd\} 320n \{vdd\} 320.1n 0 420n 0 420.1n \{vdd\})"}
C {devices/lab_pin.sym} 500 170 0 1 {name=l44 lab=en_bias}
C {devices/lab_pin.sym} 500 230 0 1 {name=l45 lab=0}
C {devices/vsource.sym} 600 200 0 0 {name=Vpreset value="pwl(0 \{first_preset * vdd\} 320n \{first_preset * vdd\} 320.1n \{(1 - first_preset) * vdd\})"}
C {devices/lab_pin.sym} 600 170 0 1 {name=l46 lab=preset}
C {devices/lab_pin.sym} 600 230 0 1 {name=l47 lab=0}
C {devices/switch_ngspice.sym} 740 200 0 0 {name=Sp model=preset_switch
device_model=".model preset_switch sw vt=0.5 vh=0.01 ron=10 roff=1e12"}
C {devices/lab_pin.sym} 740 170 0 1 {name=l48 lab=outp}
C {devices/lab_pin.sym} 740 230 0 1 {name=l49 lab=preset}
C {devices/lab_pin.sym} 700 200 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 700 220 0 0 {name=l51 lab=en}
C {devices/switch_ngspice.sym} 880 200 0 0 {name=Sn model=preset_switch}
C {devices/lab_pin.sym} 880 170 0 1 {name=l52 lab=outn}
C {devices/lab_pin.sym} 880 230 0 1 {name=l53 lab=preset}
C {devices/lab_pin.sym} 840 200 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 840 220 0 0 {name=l55 lab=en}
C {devices/code_shown.sym} 0 300 0 0 {name=control only_toplevel=false value=".option method=gear
.control
tran 0.05n 681n 0 0.1n
wrdata wake.data v(en) v(en_bias) v(vdd) v(vref) v(outp) v(outn) v(x1.nbias) v(x1.pbias) v(x1.ncas) v(x1.pcas) v(x1.pref) v(x1.x1.boosta) v(x1.x1.boostb)
.endc"}
