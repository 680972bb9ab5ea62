v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {lines: the DC source resistance of each line of the bias cell, loaded by the gates of ota_core
(en low): the change of the line's voltage when a 1 uA test current is drawn from it, one line at
a time. en_bias rises at 0 and the test currents follow in slots of 150 ns from 300 ns, because a
DC operating point of the running cell failed at the cold corners on the extracted netlist. Each
line's change is read 1 ns before its current ends, and drift_pct says how much of it came in the
last 49 ns.} -200 -260 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 200 300 0 0 {name=Venb value="pwl(0 0 0.1n \{vdd\})"}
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
C {devices/lab_pin.sym} 600 470 0 1 {name=lt0a lab=nbias}
C {devices/lab_pin.sym} 600 530 0 1 {name=lt0b lab=0}
C {devices/lab_pin.sym} 700 470 0 1 {name=lt1a lab=pbias}
C {devices/lab_pin.sym} 700 530 0 1 {name=lt1b lab=0}
C {devices/lab_pin.sym} 800 470 0 1 {name=lt2a lab=ncas}
C {devices/lab_pin.sym} 800 530 0 1 {name=lt2b lab=0}
C {devices/lab_pin.sym} 900 470 0 1 {name=lt3a lab=pcas}
C {devices/lab_pin.sym} 900 530 0 1 {name=lt3b lab=0}
C {devices/lab_pin.sym} 1000 470 0 1 {name=lt4a lab=pref}
C {devices/lab_pin.sym} 1000 530 0 1 {name=lt4b lab=0}
C {devices/isource.sym} 600 500 0 0 {name=Itnbias value="pwl(0 0 300n 0 301n 1u 450n 1u 451n 0)"}
C {devices/isource.sym} 700 500 0 0 {name=Itpbias value="pwl(0 0 500n 0 501n 1u 650n 1u 651n 0)"}
C {devices/isource.sym} 800 500 0 0 {name=Itncas value="pwl(0 0 700n 0 701n 1u 850n 1u 851n 0)"}
C {devices/isource.sym} 900 500 0 0 {name=Itpcas value="pwl(0 0 900n 0 901n 1u 1050n 1u 1051n 0)"}
C {devices/isource.sym} 1000 500 0 0 {name=Itpref value="pwl(0 0 1100n 0 1101n 1u 1250n 1u 1251n 0)"}
C {devices/code_shown.sym} 0 620 0 0 {name=control only_toplevel=false value=".option method=gear
.control
tran 0.5n 1300n 0 2n
meas tran nbias_before find v(nbias) at=299n
meas tran nbias_early find v(nbias) at=400n
meas tran nbias_after find v(nbias) at=449n
let r_nbias_kohm = abs(nbias_after - nbias_before) / 1e-6 / 1e3
let drift_nbias = 100 * abs(nbias_after - nbias_early) / abs(nbias_after - nbias_before)
meas tran pbias_before find v(pbias) at=499n
meas tran pbias_early find v(pbias) at=600n
meas tran pbias_after find v(pbias) at=649n
let r_pbias_kohm = abs(pbias_after - pbias_before) / 1e-6 / 1e3
let drift_pbias = 100 * abs(pbias_after - pbias_early) / abs(pbias_after - pbias_before)
meas tran ncas_before find v(ncas) at=699n
meas tran ncas_early find v(ncas) at=800n
meas tran ncas_after find v(ncas) at=849n
let r_ncas_kohm = abs(ncas_after - ncas_before) / 1e-6 / 1e3
let drift_ncas = 100 * abs(ncas_after - ncas_early) / abs(ncas_after - ncas_before)
meas tran pcas_before find v(pcas) at=899n
meas tran pcas_early find v(pcas) at=1000n
meas tran pcas_after find v(pcas) at=1049n
let r_pcas_kohm = abs(pcas_after - pcas_before) / 1e-6 / 1e3
let drift_pcas = 100 * abs(pcas_after - pcas_early) / abs(pcas_after - pcas_before)
meas tran pref_before find v(pref) at=1099n
meas tran pref_early find v(pref) at=1200n
meas tran pref_after find v(pref) at=1249n
let r_pref_kohm = abs(pref_after - pref_before) / 1e-6 / 1e3
let drift_pref = 100 * abs(pref_after - pref_early) / abs(pref_after - pref_before)
print r_nbias_kohm r_pbias_kohm r_ncas_kohm r_pcas_kohm r_pref_kohm
let worse_a = (r_nbias_kohm + r_pbias_kohm + abs(r_nbias_kohm - r_pbias_kohm)) / 2
let worse_b = (worse_a + r_ncas_kohm + abs(worse_a - r_ncas_kohm)) / 2
let worse_c = (worse_b + r_pcas_kohm + abs(worse_b - r_pcas_kohm)) / 2
let line_kohm = (worse_c + r_pref_kohm + abs(worse_c - r_pref_kohm)) / 2
let drift_a = (drift_nbias + drift_pbias + abs(drift_nbias - drift_pbias)) / 2
let drift_b = (drift_a + drift_ncas + abs(drift_a - drift_ncas)) / 2
let drift_c = (drift_b + drift_pcas + abs(drift_b - drift_pcas)) / 2
let drift_pct = (drift_c + drift_pref + abs(drift_c - drift_pref)) / 2
print line_kohm drift_pct
.endc"}
