bias start-up bench
* ============================================================================
* startup.sp : bias start-up from a supply ramp
* ============================================================================

.param vdd=1.8
.param tramp=1m

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tdelay  = 5u
.param tsettle = 200u
.param tstop   = {tdelay + tramp + tsettle}
.param tmax    = {max(tramp/2000, 20n)}
.param iref    = 5u

.csparam vlevel  = {vdd}
.csparam tend    = {tstop}
.csparam idesign = {iref}

* ----------------------------------------------------------------------------
* Supply and range, headphone
* ----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 {tdelay} 0 {tdelay + tramp} {vdd})
rsupply supply vdd 1
vrng    rng    0  0
erng_b  rng_b  0  vdd 0 1

* ----------------------------------------------------------------------------
* Cell and its consumers
* ----------------------------------------------------------------------------
xbias vdd 0 rng rng_b ib_gm1 ib_gm2 ib_damp ib_ab bias

* each leg into its consumer's reference diode
vgm1 load_gm1 ib_gm1 0
xload_gm1  load_gm1 load_gm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xload_gm2  ib_gm2   ib_gm2   vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xload_damp ib_damp  ib_damp  vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xload_ab   ib_ab    ib_ab    vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.save v(vdd) i(vgm1)
.tran 0.1u {tstop} 0 {tmax}

.control
set num_threads=1
run

* Measures
* Each measure is preset to a value that it cannot return, so one that finds
* no event is caught below. Results go to /dev/null to keep one figure in
* the log. A failed measure still prints its error there.
let t98 = -1
let ifinal = -1
let v98 = 0.98*vlevel
let tfrom = tend - 20u
meas tran t98 when v(vdd)=$&v98 rise=1 > /dev/null
meas tran ifinal avg i(vgm1) from=$&tfrom to=$&tend > /dev/null

* Last entry into the 2% band
* Samples up to the last one outside the band are pushed 1 s later, so the
* minimum is the first sample that stays inside.
let outside = abs(i(vgm1) - ifinal) gt 0.02*abs(ifinal)
let tlast = vecmax(time*outside)
let tinside = vecmin(time + (time le tlast))
if tinside gt tend
  let tinside = tend
end

* Figure
if t98 lt 0
  echo "error: the supply never reached 98% of vdd"
else
  if ifinal eq -1
    echo "error: the final-current measure found no window"
  else
    if ifinal lt 0.5*idesign
      let settle_us = 1000
    else
      let settle_us = 1e6*(tinside - t98)
      if settle_us lt 0
        let settle_us = 0
      end
    end
    print settle_us
  end
end
.endc

.end
