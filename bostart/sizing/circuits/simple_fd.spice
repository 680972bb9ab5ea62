* simple fully differential amplifier of the rail-to-rail CMFB paper, Section II
* M0 tail (mirrored from the diode M0D), M1 and M2 input pair, M3 and M4 PMOS loads on gate line vg
.subckt simple_fd vdd vss inp inn outp outn vg iref
+ w0=4u l0=1u ng0=1 w1=10u l1=0.35u ng1=2 w3=8u l3=0.5u ng3=2
XM0D iref iref vss vss sg13_lv_nmos w={w0} l={l0} ng={ng0}
XM0 tail iref vss vss sg13_lv_nmos w={w0} l={l0} ng={ng0}
XM1 outn inp tail vss sg13_lv_nmos w={w1} l={l1} ng={ng1}
XM2 outp inn tail vss sg13_lv_nmos w={w1} l={l1} ng={ng1}
XM3 outn vg vdd vdd sg13_lv_pmos w={w3} l={l3} ng={ng3}
XM4 outp vg vdd vdd sg13_lv_pmos w={w3} l={l3} ng={ng3}
.ends
