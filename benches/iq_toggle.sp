nipreuse_iq iq_toggle bench: the LO path dividing a 2.2 GHz input from four starting states
* ---------------------------------------------------------------------------
* iq_toggle.sp   divide-by-two at 2.2 GHz from each state of the latches
* ---------------------------------------------------------------------------
* Four copies of the quadrature bench's LO path (nip_lobuf, nip_lodiv and two
* nip_core gate loads) share one 0.3 V LO at 2.2 GHz, 22% above the pair's
* 1.80 GHz. Each copy starts from another of the four states of its two
* latches (.ic on the latches' outputs), all of which lie on the divider's
* one cycle. benches/lopath.py prints divides_correctly = 1 only when every
* copy's four phases rise once each two clock periods in the window, in the
* order lqp, lip, lqn, lin a quarter LO period apart.

.include spice/core.sp
.include spice/lobuf.sp
.include spice/lodiv.sp

* Conditions
.param lo_amp=0.3
.param f_clock=2.2e9

* One LO path with its load, as in the quadrature bench
* The servo senses each core's quad current across 1 ohm, so that it needs
* no current probe inside the subcircuit.
.subckt lopath vddlo vdd lop lon lip lin lqp lqn
xlobuf    vddlo    0        lop      lon   ckp   ckn                       nip_lobuf
xlodiv    vddlo    0        ckp      ckn   lip   lin   lqp   lqn           nip_lodiv
vgn       gn       0        0.86
vifdc     ifdc     0        {vdd - 0.4}
rsensei   ifdc     ifi      1
rsenseq   ifdc     ifq      1
bservoi   gpi_t    0        v = {vdd} - 1.2 - 2e4 * ((v(ifdc) - v(ifi)) - 0.34e-3)
bservoq   gpq_t    0        v = {vdd} - 1.2 - 2e4 * ((v(ifdc) - v(ifq)) - 0.34e-3)
rservoi   gpi_t    gpi      1k
cservoi   gpi      0        1n
rservoq   gpq_t    gpq      1k
cservoq   gpq      0        1n
xcorei    vdd      0        gn       gn    gpi   gpi   lip   lin   ifi   ifi   nip_core
xcoreq    vdd      0        gn       gn    gpq   gpq   lqp   lqn   ifq   ifq   nip_core
.ends lopath

* Supplies
vlo       vddlo    0        {vdd}
vcore     vdd      0        {vdd}

* LO, lo_amp peak open circuit through 50 ohm per side
vlop      sourcep  0        dc 0 sin(0 {lo_amp} {f_clock})
rsourcep  sourcep  lop      50
vlon      sourcen  0        dc 0 sin(0 {-lo_amp} {f_clock})
rsourcen  sourcen  lon      50

* Four paths, named by the starting levels of the master's and the slave's outputs
x00       vddlo    vdd      lop      lon   x00_lip x00_lin x00_lqp x00_lqn  lopath
x10       vddlo    vdd      lop      lon   x10_lip x10_lin x10_lqp x10_lqn  lopath
x11       vddlo    vdd      lop      lon   x11_lip x11_lin x11_lqp x11_lqn  lopath
x01       vddlo    vdd      lop      lon   x01_lip x01_lin x01_lqp x01_lqn  lopath

.ic v(x00.xlodiv.m)=0      v(x00.xlodiv.mb)={vdd} v(x00.xlodiv.s)=0      v(x00.xlodiv.sb)={vdd}
.ic v(x10.xlodiv.m)={vdd}  v(x10.xlodiv.mb)=0     v(x10.xlodiv.s)=0      v(x10.xlodiv.sb)={vdd}
.ic v(x11.xlodiv.m)={vdd}  v(x11.xlodiv.mb)=0     v(x11.xlodiv.s)={vdd}  v(x11.xlodiv.sb)=0
.ic v(x01.xlodiv.m)=0      v(x01.xlodiv.mb)={vdd} v(x01.xlodiv.s)={vdd}  v(x01.xlodiv.sb)=0

.options num_threads=1
.save v(vddlo)
+ v(x00_lip) v(x00_lin) v(x00_lqp) v(x00_lqn) v(x10_lip) v(x10_lin) v(x10_lqp) v(x10_lqn)
+ v(x11_lip) v(x11_lin) v(x11_lqp) v(x11_lqn) v(x01_lip) v(x01_lin) v(x01_lqp) v(x01_lqn)

* Time step
* 20 ns: the buffer's settling, then an 8 ns window of 8.8 LO periods.
.control
tran 5p 20n 0 5p
write iq_toggle.raw
rusage
.endc

.end
