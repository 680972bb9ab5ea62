* proposed rail-to-rail CMFB of the rail-to-rail CMFB paper, Section IV (Fig. 9)
* n-network: sensing drains to vdd, reference drains on cmc_n, which sets the NMOS sinks
* p-network: sensing drains to vss, reference drains on cmc_p, which sets the PMOS section
* R1 and R2 return to replica nodes; a replica of each network (tail and a pair with both
* gates on vref) cancels its balance current at the load
.subckt cmfb_proposed vdd vss sensep sensen vref ntail ptail repn repp cmcn cmcp
+ wnpair=2u lnpair=0.5u wntail=2u lntail=1u wppair=4u lppair=0.5u ngppair=1 wptail=4u lptail=1u ngptail=1 r1=20k r2=20k
+ wnmirror=4u lnmirror=0.5u wpmirror=2u lpmirror=0.5u

* n-network
XN1 vdd sensep ntailp vss sg13_lv_nmos w={wnpair} l={lnpair} ng=1
XN2 cmcn vref ntailp vss sg13_lv_nmos w={wnpair} l={lnpair} ng=1
XN3 vdd sensen ntailn vss sg13_lv_nmos w={wnpair} l={lnpair} ng=1
XN4 cmcn vref ntailn vss sg13_lv_nmos w={wnpair} l={lnpair} ng=1
XNTP ntailp ntail vss vss sg13_lv_nmos w={wntail} l={lntail} ng=1
XNTN ntailn ntail vss vss sg13_lv_nmos w={wntail} l={lntail} ng=1
R1 cmcn repn {r1}

* p-network
XP1 vss sensep ptailp vdd sg13_lv_pmos w={wppair} l={lppair} ng={ngppair}
XP2 cmcp vref ptailp vdd sg13_lv_pmos w={wppair} l={lppair} ng={ngppair}
XP3 vss sensen ptailn vdd sg13_lv_pmos w={wppair} l={lppair} ng={ngppair}
XP4 cmcp vref ptailn vdd sg13_lv_pmos w={wppair} l={lppair} ng={ngppair}
XPTP ptailp ptail vdd vdd sg13_lv_pmos w={wptail} l={lptail} ng={ngptail}
XPTN ptailn ptail vdd vdd sg13_lv_pmos w={wptail} l={lptail} ng={ngptail}
R2 cmcp repp {r2}

* n cancelling replica, mirrored into cmc_n
XNR1 nmir vref nrep vss sg13_lv_nmos w={wnpair} l={lnpair} ng=1
XNR2 nmir vref nrep vss sg13_lv_nmos w={wnpair} l={lnpair} ng=1
XNRT nrep ntail vss vss sg13_lv_nmos w={wntail} l={lntail} ng=1
XNMD nmir nmir vdd vdd sg13_lv_pmos w={wnmirror} l={lnmirror} ng=1
XNMO cmcn nmir vdd vdd sg13_lv_pmos w={wnmirror} l={lnmirror} ng=1

* p cancelling replica, mirrored out of cmc_p
XPR1 pmir vref prep vdd sg13_lv_pmos w={wppair} l={lppair} ng={ngppair}
XPR2 pmir vref prep vdd sg13_lv_pmos w={wppair} l={lppair} ng={ngppair}
XPRT prep ptail vdd vdd sg13_lv_pmos w={wptail} l={lptail} ng={ngptail}
XPMD pmir pmir vss vss sg13_lv_nmos w={wpmirror} l={lpmirror} ng=1
XPMO cmcp pmir vss vss sg13_lv_nmos w={wpmirror} l={lpmirror} ng=1
.ends
