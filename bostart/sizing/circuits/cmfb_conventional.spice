* conventional DDA CMFB of the rail-to-rail CMFB paper, Section III (Fig. 8)
* two NMOS pairs compare each output with vref; PMOS diode loads, the reference-side
* diode sets the amplifier's CM-controlled PMOS section through pcm
.subckt cmfb_conventional vdd vss sensep sensen vref ntail pcm
+ wpair=2u lpair=0.5u wtail=2u ltail=1u wdiode=3u ldiode=0.5u
XM1 sense sensep tailp vss sg13_lv_nmos w={wpair} l={lpair} ng=1
XM2 pcm vref tailp vss sg13_lv_nmos w={wpair} l={lpair} ng=1
XM3 sense sensen tailn vss sg13_lv_nmos w={wpair} l={lpair} ng=1
XM4 pcm vref tailn vss sg13_lv_nmos w={wpair} l={lpair} ng=1
XMTP tailp ntail vss vss sg13_lv_nmos w={wtail} l={ltail} ng=1
XMTN tailn ntail vss vss sg13_lv_nmos w={wtail} l={ltail} ng=1
XMDS sense sense vdd vdd sg13_lv_pmos w={wdiode} l={ldiode} ng=1
XMDR pcm pcm vdd vdd sg13_lv_pmos w={wdiode} l={ldiode} ng=1
.ends
