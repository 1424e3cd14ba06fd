nip_atten block bench
* ---------------------------------------------------------------------------
* atten_block.sp   pad loss and tap level of nip_atten at each code
* ---------------------------------------------------------------------------
* AC at the tester's 905 MHz. Six copies of the attenuator, one for each
* code with pad low and high, each driven from the tester's 50 ohm per side
* and loaded at the RF pins by nip_term's 50 ohm resistors with an estimate
* of the pins' other load. For each code k it prints the differential RF
* level over the tester's open-circuit tone (level_k_db) and the pad's loss
* (pad_k_db), the RF level with pad low over that with pad high.

.include spice/atten.sp

* supply
vsupply   vdd      0        {vdd}

* tester source, shared by the copies through their own 50 ohm
vtp       sourcep  0        dc 0 ac 0.5
vtn       sourcen  0        dc 0 ac -0.5

* code 0, pad low
rsp0a     sourcep  tp0a     50
rsn0a     sourcen  tn0a     50
xatten0a  vdd 0 tp0a tn0a rfp0a rfn0a vdd 0 0 vdd 0 nip_atten
xtermp0a  rfp0a   0        0   sky130_fd_pr__res_high_po w=16 l=1.2   $ nip_term's resistor
xtermn0a  rfn0a   0        0   sky130_fd_pr__res_high_po w=16 l=1.2
cpinp0a   rfp0a   0        0.3p                                       $ coupling caps, gates, wire
cpinn0a   rfn0a   0        0.3p

* code 0, pad high
rsp0b     sourcep  tp0b     50
rsn0b     sourcen  tn0b     50
xatten0b  vdd 0 tp0b tn0b rfp0b rfn0b vdd 0 0 vdd vdd nip_atten
xtermp0b  rfp0b   0        0   sky130_fd_pr__res_high_po w=16 l=1.2   $ nip_term's resistor
xtermn0b  rfn0b   0        0   sky130_fd_pr__res_high_po w=16 l=1.2
cpinp0b   rfp0b   0        0.3p                                       $ coupling caps, gates, wire
cpinn0b   rfn0b   0        0.3p

* code 1, pad low
rsp1a     sourcep  tp1a     50
rsn1a     sourcen  tn1a     50
xatten1a  vdd 0 tp1a tn1a rfp1a rfn1a 0 vdd 0 vdd 0 nip_atten
xtermp1a  rfp1a   0        0   sky130_fd_pr__res_high_po w=16 l=1.2   $ nip_term's resistor
xtermn1a  rfn1a   0        0   sky130_fd_pr__res_high_po w=16 l=1.2
cpinp1a   rfp1a   0        0.3p                                       $ coupling caps, gates, wire
cpinn1a   rfn1a   0        0.3p

* code 1, pad high
rsp1b     sourcep  tp1b     50
rsn1b     sourcen  tn1b     50
xatten1b  vdd 0 tp1b tn1b rfp1b rfn1b 0 vdd 0 vdd vdd nip_atten
xtermp1b  rfp1b   0        0   sky130_fd_pr__res_high_po w=16 l=1.2   $ nip_term's resistor
xtermn1b  rfn1b   0        0   sky130_fd_pr__res_high_po w=16 l=1.2
cpinp1b   rfp1b   0        0.3p                                       $ coupling caps, gates, wire
cpinn1b   rfn1b   0        0.3p

* code 2, pad low
rsp2a     sourcep  tp2a     50
rsn2a     sourcen  tn2a     50
xatten2a  vdd 0 tp2a tn2a rfp2a rfn2a 0 0 vdd vdd 0 nip_atten
xtermp2a  rfp2a   0        0   sky130_fd_pr__res_high_po w=16 l=1.2   $ nip_term's resistor
xtermn2a  rfn2a   0        0   sky130_fd_pr__res_high_po w=16 l=1.2
cpinp2a   rfp2a   0        0.3p                                       $ coupling caps, gates, wire
cpinn2a   rfn2a   0        0.3p

* code 2, pad high
rsp2b     sourcep  tp2b     50
rsn2b     sourcen  tn2b     50
xatten2b  vdd 0 tp2b tn2b rfp2b rfn2b 0 0 vdd vdd vdd nip_atten
xtermp2b  rfp2b   0        0   sky130_fd_pr__res_high_po w=16 l=1.2   $ nip_term's resistor
xtermn2b  rfn2b   0        0   sky130_fd_pr__res_high_po w=16 l=1.2
cpinp2b   rfp2b   0        0.3p                                       $ coupling caps, gates, wire
cpinn2b   rfn2b   0        0.3p

.control
ac lin 1 905meg 905meg
let level_0_db = vdb(rfp0a, rfn0a)
let level_1_db = vdb(rfp1a, rfn1a)
let level_2_db = vdb(rfp2a, rfn2a)
let pad_0_db   = vdb(rfp0a, rfn0a) - vdb(rfp0b, rfn0b)
let pad_1_db   = vdb(rfp1a, rfn1a) - vdb(rfp1b, rfn1b)
let pad_2_db   = vdb(rfp2a, rfn2a) - vdb(rfp2b, rfn2b)
print level_0_db level_1_db level_2_db pad_0_db pad_1_db pad_2_db
.endc

.end
