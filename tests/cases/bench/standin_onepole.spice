* One-pole common-mode stand-in of ota for the wake bench
* Each output has a transconductor from the CM error into the bench's cload, live while en is high,
* so the CM error decays with tau = cload / gm: 2 ns rising (0.25 mS) and 3 ns falling (1/6 mS) at
* 0.5 pF. offset moves the point it settles to. Lines and boost nodes sit on dividers.
.subckt ota vdd vss inp inn outp outn vref en en_bias
x1 vdd vss outp outn vref en standin_core gm_up=0.25m gm_down=0.16666667m offset=0
Rnb1 vdd nbias 200k
Rnb2 nbias vss 100k
Rpb1 vdd pbias 100k
Rpb2 pbias vss 200k
Rnc1 vdd ncas 100k
Rnc2 ncas vss 100k
Rpc1 vdd pcas 150k
Rpc2 pcas vss 100k
Rpr1 vdd pref 50k
Rpr2 pref vss 100k
.ends

.subckt standin_core vdd vss outp outn vref en gm_up=0.25m gm_down=0.16666667m offset=0
Bp vss outp I={u(v(en) - v(vdd) / 2) * (v(vref) + offset - (v(outp) + v(outn)) / 2) * ((v(vref) + offset - (v(outp) + v(outn)) / 2) > 0 ? gm_up : gm_down)}
Bn vss outn I={u(v(en) - v(vdd) / 2) * (v(vref) + offset - (v(outp) + v(outn)) / 2) * ((v(vref) + offset - (v(outp) + v(outn)) / 2) > 0 ? gm_up : gm_down)}
Rba1 vdd boosta 100k
Rba2 boosta vss 100k
Rbb1 vdd boostb 100k
Rbb2 boostb vss 100k
.ends
