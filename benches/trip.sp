nipreuse trip bench: detector trip point through the IF node
* ---------------------------------------------------------------------------
* trip.sp   detector trip point by bisection on the IF tone
* ---------------------------------------------------------------------------

.include spice/det.sp
.include spice/quad.sp
.include spice/bias.sp

* Supply and bias
vsupply     vdd   0 {vdd}
xbias       vdd   0 ibn ibcm ibota ibdet ithr test pgate pcasc ncasc ctat nip_bias
rload_ibn   ibn   0 40k
rload_ibcm  ibcm  0 80k
rload_ibota ibota 0 80k

* IF node at the top code
* The switching quad is absent, so a sink of I_REM (0.17 mA into the 2.36 kohm
* load) per side holds the IF common mode at vdd - 0.4 V.
xquad   vdd 0 ifp ifn 0 0 nip_quad
cload_p ifp 0 1p
rload_p ifp 0 100k
cload_n ifn 0 1p
rload_n ifn 0 100k
isink_p ifp 0 0.17m
isink_n ifn 0 0.17m

* IF tone
* A differential Norton current of 6.5 uA gives about 25 mV peak at the pins.
.param tone=6.5u
itone   ifn ifp sin(0 {tone} 5meg 0 0 0)

* Test and strobes
* Three strobes 366.7 ns apart sample the hold at three phases of its 100 ns
* ripple, and the majority decides.
vtest   test_source 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
rtest   test_source test 1k
vclk    clk_source  0 pulse(0 {vdd} 2u 100p 100p 50n 366.67n)
rclk    clk_source  clk 1k

* Detector
xdet    vdd 0 ifp ifn clk test ibdet ithr det nip_det
cdet    det 0 10f

* The comparator resolves a few hundred microvolts, which the default
* tolerances do not hold through the strobe edge. With them a 2 ns step
* limit gave the trip of a 0.2 ns one within 0.01 dB, in a tenth of the time.
.options num_threads=1 reltol=1e-4 trtol=1

.control
save v(ifp) v(ifn) v(det)

* Search state
* The first run, at the nominal tone, reads the pins' amplitude per unit of
* tone, which follows the IF load over the corners (design level at 6.5 uA
* at tt and at about 4.95 uA at ss_hot). The window is then the 8 dB span
* between 4 dB under and 4 dB over the tone that gives the design level,
* and six halvings of it leave 0.13 dB. A trip outside the span ends the
* run with an error, and lies outside the specification's window anyway.
let low = 0
let high = 0
let middle = 6.5u
let centre = 0
let decided = 0
let level = 0
let peak = 0
let trough = 0
let gain = 0
let presents = 0
let steps = 0

repeat 7
  if steps gt 0
    let middle = sqrt(low * high)
  end
  alterparam tone = $&middle
  reset
  tran 0.1n 2.8u 0 2n

  * Decision at each strobe
  let decided = 0
  foreach instant 2.04u 2.4067u 2.7733u
    let level = -1e9
    meas tran level find v(det) at=$instant
    if level lt -1e8
      echo ERROR trip: no decision read at $instant
      quit 1
    end
    if level gt 0.3 and level lt 1.3
      echo ERROR trip: undecided output at $instant
      quit 1
    end
    let decided = decided + (level gt 0.8)
  end

  * Amplitude at the IF pins
  let difference = v(ifp) - v(ifn)
  let peak = -1e9
  let trough = 1e9
  meas tran peak max difference from=1.6u to=2.8u
  meas tran trough min difference from=1.6u to=2.8u
  if peak lt -1e8 or trough gt 1e8 or peak le trough
    echo ERROR trip: no IF amplitude at the pins
    quit 1
  end
  let gain = (peak - trough) / (2 * middle)

  * Window from the first run, then bisection in the logarithm of the tone
  if steps eq 0
    let centre = 25m / gain
    let low = centre / 1.58489
    let high = centre * 1.58489
  else
    if decided ge 2
      let high = middle
      let presents = presents + 1
    else
      let low = middle
    end
  end
  let steps = steps + 1
  destroy
end

if presents eq 0
  echo ERROR trip: never present, the trip lies above the search range
  quit 1
end
if presents eq steps - 1
  echo ERROR trip: always present, the trip lies below the search range
  quit 1
end
let trip_db = 20 * log10(gain * sqrt(low * high) / 25m)
echo trip_db = $&trip_db
.endc

.end
