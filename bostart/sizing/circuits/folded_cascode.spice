* simple folded-cascode amplifier of the rail-to-rail CMFB paper, Section IV
* fixed PMOS folding sources on pfix, a CM-controlled section on pcm, NMOS sinks on nsink
* zero-volt sources in the section and sink legs carry the actuator currents
.subckt folded_cascode vdd vss inp inn outp outn nbias pfix pcm vcp vcn nsink
+ wtail=4u ltail=1u winput=10u linput=0.35u nginput=2 wfix=8u lfix=0.5u ngfix=2 wsect=6u lsect=0.5u ngsect=1
+ wpcas=8u lpcas=0.35u ngpcas=2 wncas=4u lncas=0.35u ngncas=1 wsink=6u lsink=1u ngsink=1
XMT tail nbias vss vss sg13_lv_nmos w={wtail} l={ltail} ng=1
XM1 foldn inp tail vss sg13_lv_nmos w={winput} l={linput} ng={nginput}
XM2 foldp inn tail vss sg13_lv_nmos w={winput} l={linput} ng={nginput}

XMFN foldn pfix vdd vdd sg13_lv_pmos w={wfix} l={lfix} ng={ngfix}
XMFP foldp pfix vdd vdd sg13_lv_pmos w={wfix} l={lfix} ng={ngfix}
XMCN sectn pcm vdd vdd sg13_lv_pmos w={wsect} l={lsect} ng={ngsect}
XMCP sectp pcm vdd vdd sg13_lv_pmos w={wsect} l={lsect} ng={ngsect}
VSECTN sectn foldn 0
VSECTP sectp foldp 0

XMKN outn vcp foldn vdd sg13_lv_pmos w={wpcas} l={lpcas} ng={ngpcas}
XMKP outp vcp foldp vdd sg13_lv_pmos w={wpcas} l={lpcas} ng={ngpcas}
XMNN outn vcn cascn vss sg13_lv_nmos w={wncas} l={lncas} ng={ngncas}
XMNP outp vcn cascp vss sg13_lv_nmos w={wncas} l={lncas} ng={ngncas}

VSINKN cascn sinkn 0
VSINKP cascp sinkp 0
XMSN sinkn nsink vss vss sg13_lv_nmos w={wsink} l={lsink} ng={ngsink}
XMSP sinkp nsink vss vss sg13_lv_nmos w={wsink} l={lsink} ng={ngsink}
.ends
