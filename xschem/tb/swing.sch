v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {swing: the outputs driven to vref plus and minus 0.2 V by the balun's drive input,
with the CM loop opened at the sensing gates as in cm_loop at both ends} -400 -260 0 0 0.3 0.3 {}
C {tb/harness.sym} -400 0 0 0 {name=x2}
C {devices/lab_pin.sym} -280 -100 0 1 {name=h1 lab=vdd}
C {devices/lab_pin.sym} -280 -80 0 1 {name=h2 lab=inp}
C {devices/lab_pin.sym} -280 -60 0 1 {name=h3 lab=inn}
C {devices/lab_pin.sym} -280 -40 0 1 {name=h4 lab=outp}
C {devices/lab_pin.sym} -280 -20 0 1 {name=h5 lab=outn}
C {devices/lab_pin.sym} -280 0 0 1 {name=h6 lab=vref}
C {devices/lab_pin.sym} -280 20 0 1 {name=h7 lab=en}
C {devices/lab_pin.sym} -280 40 0 1 {name=h8 lab=en_bias}
C {devices/lab_pin.sym} -280 60 0 1 {name=h9 lab=fb}
C {devices/lab_pin.sym} -280 80 0 1 {name=h10 lab=fb}
C {devices/lab_pin.sym} -280 100 0 1 {name=h11 lab=drive}
C {tb/ota_open.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -120 -80 0 0 {name=d1 lab=vdd}
C {devices/lab_pin.sym} -120 -60 0 0 {name=d2 lab=0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=d3 lab=inp}
C {devices/lab_pin.sym} -120 -20 0 0 {name=d4 lab=inn}
C {devices/lab_pin.sym} -120 0 0 0 {name=d5 lab=vref}
C {devices/lab_pin.sym} -120 20 0 0 {name=d6 lab=en}
C {devices/lab_pin.sym} -120 40 0 0 {name=d7 lab=en_bias}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l32 lab=outp}
C {devices/lab_pin.sym} 120 20 0 1 {name=l33 lab=outn}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l34 lab=sensep}
C {devices/lab_pin.sym} 120 60 0 1 {name=l35 lab=sensen}
C {devices/vsource.sym} 400 -100 0 0 {name=Vtianp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l42 lab=sensep}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l43 lab=outp}
C {devices/isource.sym} 500 -100 0 0 {name=Itianp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l44 lab=0}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l45 lab=outp}
C {devices/vsource.sym} 400 100 0 0 {name=Vtiann value="dc 0 ac 0"}
C {devices/lab_pin.sym} 400 70 0 1 {name=l46 lab=sensen}
C {devices/lab_pin.sym} 400 130 0 1 {name=l47 lab=outn}
C {devices/isource.sym} 500 100 0 0 {name=Itiann value="dc 0 ac 0"}
C {devices/lab_pin.sym} 500 70 0 1 {name=l48 lab=0}
C {devices/lab_pin.sym} 500 130 0 1 {name=l49 lab=outn}
C {devices/vsource.sym} 300 200 0 0 {name=Vdrive value="dc 0"}
C {devices/lab_pin.sym} 300 170 0 1 {name=l40 lab=drive}
C {devices/lab_pin.sym} 300 230 0 1 {name=l41 lab=0}
C {devices/code_shown.sym} 0 260 0 0 {name=control only_toplevel=false value=".control
op
dc vdrive -0.2 0.2 0.01
let error = abs((v(outp) + v(outn)) / 2 - v(vref))
let cm_error_mv = 1000 * vecmax(error)
let low_reached = 500 * abs(v(outp)[0] - v(outn)[0])
let high_reached = 500 * abs(v(outp)[40] - v(outn)[40])
let reached_mv = (low_reached + high_reached - abs(low_reached - high_reached)) / 2
print cm_error_mv reached_mv
alter vdrive dc=0.2
op
let high_drive_v = v(drive)
let high_reached_mv = 500 * abs(v(outp) - v(outn))
print high_drive_v high_reached_mv
alter vtianp acmag=1
alter vtiann acmag=1
alter itianp acmag=0
alter itiann acmag=0
ac dec 40 1 1e10
let va = (v(outp) + v(outn)) / 2
let vb = (v(sensep) + v(sensen)) / 2
set injected = $curplot
alter vtianp acmag=0
alter vtiann acmag=0
alter itianp acmag=1
alter itiann acmag=1
ac dec 40 1 1e10
let j = -(i(vtianp) + i(vtiann)) / 2
let tv = -\{$injected\}.va / \{$injected\}.vb
let t = (tv * (1 - j) - j) / (1 + j + tv * j)
let magnitude = abs(t)
let phase = 180 / pi * cph(t)
meas ac high_dc_phase find phase at=1
meas ac high_ugf when magnitude=1 fall=1
meas ac high_phase_at_ugf find phase when magnitude=1 fall=1
let high_dc_phase_deg = high_dc_phase
let high_ugf_mhz = high_ugf / 1e6
let high_pm_deg = 180 + high_phase_at_ugf
print high_dc_phase_deg high_ugf_mhz high_pm_deg
set high = $curplot
alter vdrive dc=-0.2
op
let low_drive_v = v(drive)
let low_reached_mv = 500 * abs(v(outp) - v(outn))
print low_drive_v low_reached_mv
alter vtianp acmag=1
alter vtiann acmag=1
alter itianp acmag=0
alter itiann acmag=0
ac dec 40 1 1e10
let va = (v(outp) + v(outn)) / 2
let vb = (v(sensep) + v(sensen)) / 2
set injected = $curplot
alter vtianp acmag=0
alter vtiann acmag=0
alter itianp acmag=1
alter itiann acmag=1
ac dec 40 1 1e10
let j = -(i(vtianp) + i(vtiann)) / 2
let tv = -\{$injected\}.va / \{$injected\}.vb
let t = (tv * (1 - j) - j) / (1 + j + tv * j)
let magnitude = abs(t)
let phase = 180 / pi * cph(t)
meas ac low_dc_phase find phase at=1
meas ac low_ugf when magnitude=1 fall=1
meas ac low_phase_at_ugf find phase when magnitude=1 fall=1
let low_dc_phase_deg = low_dc_phase
let low_ugf_mhz = low_ugf / 1e6
let low_pm_deg = 180 + low_phase_at_ugf
print low_dc_phase_deg low_ugf_mhz low_pm_deg
let cm_pm_deg = (\{$high\}.high_pm_deg + low_pm_deg - abs(\{$high\}.high_pm_deg - low_pm_deg)) / 2
let cm_ugf_mhz = (\{$high\}.high_ugf_mhz + low_ugf_mhz - abs(\{$high\}.high_ugf_mhz - low_ugf_mhz)) / 2
print cm_pm_deg cm_ugf_mhz
.endc"}
