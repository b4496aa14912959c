* rxfe bench fixture, shared by every binding bench
* The bench adds the RF sources on sp and sn (0 V for op) and its analyses.

.param flo = 2.45e9
.param alo = 0.55
.param ibias = 40u
.param f0 = 2.45e9
.param l1 = 3.9x
.param l2 = 1.5n
.param pi = 3.141592653589793

* supply
VDD vdd 0 {vdd}

* 50 ohm RF ports, one a side
RSP sp rfp 50
RSN sn rfn 50

* L1 and L2 as L with series R for Q = 8 at f0
L1P rfp l1p {l1}
R1P l1p ap {2*pi*f0*l1/8}
L1N rfn l1n {l1}
R1N l1n an {2*pi*f0*l1/8}
L2P bp l2p {l2}
R2P l2p gp {2*pi*f0*l2/8}
L2N bn l2n {l2}
R2N l2n gn {2*pi*f0*l2/8}

* LO, 0.55 V peak a side; rxfe AC-couples it and sets the quad's gate bias
VLOP lop 0 sin(0 {alo} {flo})
VLON lon 0 sin(0 {-alo} {flo})

* reference current into IBIAS
IBIAS 0 ibias {ibias}

* IF loads
CIFP ifp 0 1p
CIFN ifn 0 1p

* band switch off; sparam5 sets band_on to 1 for the 5 GHz band
.param band_on = 0
VBAND band 0 {band_on*vdd}

* DAC at mid code 16 (D4 high)
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 {vdd}
VD0B d0b 0 {vdd}
VD1B d1b 0 {vdd}
VD2B d2b 0 {vdd}
VD3B d3b 0 {vdd}
VD4B d4b 0 0

XDUT vdd 0 rfp rfn ap an bp bn gp gn lop lon ifp ifn vload vbrf ibias band
+ d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b rxfe
