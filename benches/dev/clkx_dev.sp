* clkx_dev: clock edges per carrier cycle from nartic_clkx
* =============================================================================
* clkx_dev.sp               CLK edges per carrier cycle and supply current
* =============================================================================

* LA is a half-wave at the carrier, dipping slightly below VSS in its low half
* as the bridge clamps it, and reaches the pin through 1 kohm. vp=1.3 is the
* weakest case (VRECT 1.3 V in a pause), vp=3.4 the strongest field.
.param vp=1.3 vlow=-0.1 f=13.56e6 rsrc=1k

VD     VDD12 0 {vdd}
BLA    LA0 0 v = max({vlow}, {vp}*sin(2*pi*{f}*time))
RLA    LA0 LA1 {rsrc}
VLA    LA1 LA 0
XDUT   LA VDD12 CLK 0 nartic_clkx
CL     CLK 0 20f

.control
set num_threads=1
save v(CLK) i(VD) i(VLA)
tran 0.2n 3u

* currents over the last 2.5 us
meas tran idd avg i(VD) from=0.5u to=3u
meas tran ila avg i(VLA) from=0.5u to=3u
let idd12_ua = -1e6*idd
let ila_ua = 1e6*ila
echo "idd12_ua = $&idd12_ua"
echo "ila_ua = $&ila_ua"

* rising edges and their spacing over the last 27 carrier cycles
linearize v(CLK)
let c = v(CLK)
let t = time
let n = length(c)
let per = 1/13.56e6
let t0 = 3u - 27*per
let nr = 0
let last = 0
let pmin = 1
let pmax = 0
let k = 1
while k < n
  if t[k] > t0 & c[k-1] < 0.6 & c[k] >= 0.6
    let nr = nr + 1
    if last > 0
      let p = t[k] - last
      if p < pmin
        let pmin = p
      end
      if p > pmax
        let pmax = p
      end
    end
    let last = t[k]
  end
  let k = k + 1
end
let gap_min_cycles = pmin/per
let gap_max_cycles = pmax/per
echo "rising_edges = $&nr"
echo "carrier_cycles = 27"
echo "gap_min_cycles = $&gap_min_cycles"
echo "gap_max_cycles = $&gap_max_cycles"
.endc
.end
