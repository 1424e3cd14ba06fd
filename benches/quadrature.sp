nipreuse_iq quadrature bench: LO buffer and divider into two cores' switch gates
* ---------------------------------------------------------------------------
* quadrature.sp   I/Q phase error, duty and current of the LO path
* ---------------------------------------------------------------------------
* The LO path alone with its real load: nip_lobuf at 1.80 GHz drives
* nip_lodiv, whose four phases drive the switch gates of two nip_core
* instances, so that a drawn core's extracted load is used. The cores'
* other pins are held at the single channel's operating point, which puts
* the switches' sources where they sit in the channel. benches/lopath.py
* takes the figures.

.include spice/core.sp
.include spice/lobuf.sp
.include spice/lodiv.sp

* Conditions
.param lo_amp=0.3
.param f_clock=1.80e9

* Supplies: the buffer and the divider with its drivers on separate sources
vbuf      vbufs    0        {vdd}
vdiv      vdivs    0        {vdd}
vcore     vdd      0        {vdd}
rbuf      vbufs    vddlo    0.001
rdiv      vdivs    vddlo_d  0.001

* LO, lo_amp peak open circuit through 50 ohm per side
vlop      sourcep  0        dc 0 sin(0 {lo_amp} {f_clock})
rsourcep  sourcep  lop      50
vlon      sourcen  0        dc 0 sin(0 {-lo_amp} {f_clock})
rsourcen  sourcen  lon      50

* LO path
xlobuf    vddlo    0        lop      lon   ckp   ckn                       nip_lobuf
xlodiv    vddlo_d  0        ckp      ckn   lip   lin   lqp   lqn           nip_lodiv

* Two channels' cores, the I core gated by lip, lin and the Q core by lqp, lqn
* The NMOS gates sit at 0.86 V and the IF pins at vdd - 0.4 V, as in the
* channel (0.84 to 0.87 V and vdd - 0.39 to 0.40 V from tt to ss_cold). As
* the channel's CMFB does, a servo on each core's PMOS gates sets the current
* that its quad draws from the IF pins to 2 x 0.17 mA; its 1 us filter holds
* the gates still over the run, so the servo sets the operating point alone.
vgn       gn       0        0.86
vifdc     ifdc     0        {vdd - 0.4}
vifi      ifdc     ifi      0
vifq      ifdc     ifq      0
bservoi   gpi_t    0        v = {vdd} - 1.2 - 2e4 * (i(vifi) - 0.34e-3)
bservoq   gpq_t    0        v = {vdd} - 1.2 - 2e4 * (i(vifq) - 0.34e-3)
rservoi   gpi_t    gpi      1k
cservoi   gpi      0        1n
rservoq   gpq_t    gpq      1k
cservoq   gpq      0        1n
xcorei    vdd      0        gn       gn    gpi   gpi   lip   lin   ifi   ifi   nip_core
xcoreq    vdd      0        gn       gn    gpq   gpq   lqp   lqn   ifq   ifq   nip_core

* Starting state
* The latches start in one state of their cycle, so no run begins from a
* metastable operating point; iq_toggle starts from all four.
.ic v(xlodiv.m)=0 v(xlodiv.mb)={vdd} v(xlodiv.s)=0 v(xlodiv.sb)={vdd}

.options num_threads=1
.save v(vddlo) v(ckp) v(ckn) v(lip) v(lin) v(lqp) v(lqn) i(vbuf) i(vdiv) v(gpi) v(gpq)

* Time step
* 30 ns holds the buffer's settling and a 16 ns window of 14 LO periods.
.control
tran 5p 30n 0 5p
write quadrature.raw
rusage
.endc

.end
