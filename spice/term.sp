* ---------------------------------------------------------------------------
* term.sp   100 ohm differential RF termination
* ---------------------------------------------------------------------------

.subckt nip_term rfp rfn vss

* Termination, centre tap grounded
* The transconductors' gates sit behind coupling capacitors, so the pins see
* these resistors alone at DC and the gate networks in parallel at RF.
xrtp   rfp   vss   vss   sky130_fd_pr__res_high_po w=16 l=1.2    $ 50 ohm, wide for the head resistance
xrtn   rfn   vss   vss   sky130_fd_pr__res_high_po w=16 l=1.2    $ 50 ohm

.ends nip_term
