nip_bias block bench
* ---------------------------------------------------------------------------
* bias_block.sp   start-up and outputs of nip_bias and nip_biasq
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/biasq.sp

* supply ramp, test raised at 14 us
vsupply   vdd      0        pwl(0 0 10u {vdd})
vtest     test     0        pwl(0 0 14u 0 14.001u {vdd})

* receiving loads through ammeters
vmeasn    ibn      loadn    0
vmeascm   ibcm     loadcm   0
vmeasota  ibota    loadota  0
vmeasdet  ibdet    loaddet  0
vmeasthr  ithr     loadthr  0
xloadn    loadn    loadn    0        0    sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadcm   loadcm   0        0             sky130_fd_pr__res_high_po w=1 l=122
xloadota  loadota  loadota  0        0    sky130_fd_pr__nfet_01v8  w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloaddet  loaddet  loaddet  0        0    sky130_fd_pr__nfet_01v8  w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadthr  loadthr  0        0             sky130_fd_pr__res_high_po w=1 l=122

* second channel's outputs (nip_biasq), loaded as the first's
vmeasnq   ibn_q    loadnq   0
vmeascmq  ibcm_q   loadcmq  0
vmeasotaq ibota_q  loadotaq 0
xloadnq   loadnq   loadnq   0        0    sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadcmq  loadcmq  0        0             sky130_fd_pr__res_high_po w=1 l=122
xloadotaq loadotaq loadotaq 0        0    sky130_fd_pr__nfet_01v8  w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbias     vdd      0        ibn      ibcm ibota ibdet ithr test pgate pcasc ncasc ctat nip_bias
xbiasq    vdd      0        pgate    pcasc ncasc ctat ibn_q ibcm_q ibota_q nip_biasq

.save v(vdd) v(xbias.rtop) v(ibcm) i(vmeasn) i(vmeascm) i(vmeasota) i(vmeasdet) i(vmeasthr) i(vmeasnq) i(vmeascmq) i(vmeasotaq) i(vsupply)
.control
tran 2n 16u 0 2n

* start-up from the 1.62 V crossing
meas tran supply_v    find v(vdd)         at=13.9u
meas tran rtop_final  avg  v(xbias.rtop)  from=13.7u to=13.9u
let error = abs(v(xbias.rtop) / rtop_final - 1)
let late = (error gt 0.01) * (time lt 13.9u) * time
let settle_us = (vecmax(late) - 10u * 1.62 / supply_v) * 1e6
compose floor values 0 0
let floor[1] = settle_us
let startup_us = vecmax(floor)

* outputs, test low then high
meas tran rtop_si     find v(xbias.rtop)  at=13.9u
meas tran vdrop_si    find v(ibcm)        at=13.9u
meas tran ibn_si      find i(vmeasn)      at=13.9u
meas tran ibcm_si     find i(vmeascm)     at=13.9u
meas tran ibota_si    find i(vmeasota)    at=13.9u
meas tran ibdetoff_si find i(vmeasdet)    at=13.9u
meas tran ithroff_si  find i(vmeasthr)    at=13.9u
meas tran ibnq_si     find i(vmeasnq)     at=13.9u
meas tran ibcmq_si    find i(vmeascmq)    at=13.9u
meas tran ibotaq_si   find i(vmeasotaq)   at=13.9u
meas tran supply_si   find i(vsupply)     at=13.9u
meas tran ibdet_si    find i(vmeasdet)    at=16u
meas tran ithr_si     find i(vmeasthr)    at=16u

let rtop_mv      = rtop_si * 1e3
let vdrop_mv     = vdrop_si * 1e3
let ibn_ua       = ibn_si * 1e6
let ibcm_ua      = ibcm_si * 1e6
let ibota_ua     = ibota_si * 1e6
let ibdet_off_na = ibdetoff_si * 1e9
let ithr_off_na  = ithroff_si * 1e9
let ibn_q_ua     = ibnq_si * 1e6
let ibcm_q_ua    = ibcmq_si * 1e6
let ibota_q_ua   = ibotaq_si * 1e6
let internal_ua  = -supply_si * 1e6 - ibn_ua - ibcm_ua - ibota_ua - ibn_q_ua - ibcm_q_ua - ibota_q_ua
let ibdet_ua     = ibdet_si * 1e6
let ithr_ua      = ithr_si * 1e6
print startup_us rtop_mv vdrop_mv ibn_ua ibcm_ua ibota_ua ibn_q_ua ibcm_q_ua ibota_q_ua ibdet_off_na ithr_off_na internal_ua ibdet_ua ithr_ua
.endc

.end
