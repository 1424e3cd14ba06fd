* ---------------------------------------------------------------------------
* core.sp   complementary transconductors and switching quad
* ---------------------------------------------------------------------------

.subckt nip_core vdd vss gnp gnn gpp gpn lbp lbn ifp ifn

* Junction areas and perimeters are those of the drawn core: a strip shared
* by two fingers counts half to each, an end strip counts whole.

* NMOS transconductors
* gm/ID 10 at 1.0 mA: ID/W 18.3 uA/um, gm 10 mS. L=0.25 keeps gm/gds at 54
* (L=0.15 gives 18 and costs the quad a third of the RF current).
xmnp   xp    gnp   vss   vss   sky130_fd_pr__nfet_01v8 w=55 l=0.25 nf=10
+ ad=7.975 as=7.975 pd=57.9 ps=57.9                             $ gm/ID 10, 1.0 mA
xmnn   xn    gnn   vss   vss   sky130_fd_pr__nfet_01v8 w=55 l=0.25 nf=10
+ ad=7.975 as=7.975 pd=57.9 ps=57.9                             $ gm/ID 10, 1.0 mA

* NMOS row end dummies
* The row ends on xp drains, so each dummy is an off device on xp.
xmdn1  xp    vss   vss   vss   sky130_fd_pr__nfet_01v8 w=5.5 l=0.25 nf=1
+ ad=0.7975 as=1.595 pd=5.79 ps=11.58                           $ one finger
xmdn2  xp    vss   vss   vss   sky130_fd_pr__nfet_01v8 w=5.5 l=0.25 nf=1
+ ad=0.7975 as=1.595 pd=5.79 ps=11.58

* Stacked PMOS transconductors
* gm/ID 8 at 0.8 mA: ID/W 7.2 uA/um, gm 6.4 mS, gm/gds 36 at L=0.25.
* They carry 80% of the NMOS current, so only I_REM reaches the quad.
xmpp   xp    gpp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=110 l=0.25 nf=20
+ ad=15.95 as=15.95 pd=115.8 ps=115.8                           $ gm/ID 8, 0.8 mA
xmpn   xn    gpn   vdd   vdd   sky130_fd_pr__pfet_01v8 w=110 l=0.25 nf=20
+ ad=15.95 as=15.95 pd=115.8 ps=115.8                           $ gm/ID 8, 0.8 mA

* PMOS row end dummies
* The row ends on xn drains, balancing the NMOS row's dummies on xp.
xmdp1  xn    vdd   vdd   vdd   sky130_fd_pr__pfet_01v8 w=5.5 l=0.25 nf=1
+ ad=0.7975 as=1.595 pd=5.79 ps=11.58                           $ one finger
xmdp2  xn    vdd   vdd   vdd   sky130_fd_pr__pfet_01v8 w=5.5 l=0.25 nf=1
+ ad=0.7975 as=1.595 pd=5.79 ps=11.58

* Switching quad
* I_REM = 0.17 mA per side (0.4 V across the 2.36 kohm load) through one
* switch at a time: 17 uA/um, gm/ID about 11, 1/gm about 530 ohm against 2.7 kohm
* at the source node. The source node's capacitance takes a further share,
* and the model bench at tt gives eta x a1 = 12.1 mS against a1 = 15.5 mS,
* so 78% of the RF current enters the quad. Each switch is two 5 um fingers, one in
* each quad row. The first row ends on ifp drains and the second on ifn, so every
* switch owns one end drain and one shared drain.
xm1    ifp   lbp   xp    vss   sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=2.475 as=1.65 pd=15.99 ps=10.66                            $ gm/ID about 11 at 0.17 mA
xm2    ifn   lbn   xp    vss   sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=2.475 as=1.65 pd=15.99 ps=10.66
xm3    ifp   lbn   xn    vss   sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=2.475 as=1.65 pd=15.99 ps=10.66
xm4    ifn   lbp   xn    vss   sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=2.475 as=1.65 pd=15.99 ps=10.66

.ends nip_core
