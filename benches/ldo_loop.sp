* ldo_loop: regulator loop gain opened at the second stage's input
* =============================================================================
* ldo_loop.sp               regulator loop gain at the second stage's input
* =============================================================================

* benches/ldo_loop.py runs this deck at each corner and rail. It adds
* nartic_ldo_open, the regulator of the run with the gate of XM6 on a port of
* its own (G2) and X1 brought out, so that VBRK sits in series between X1 and
* the gate. Every loop of the regulator passes through that gate: the outer one
* through FB and the pair, the Miller loop that C2 closes around the second
* stage and the pass device, and the inner one through C3.

.include vref.sp

.param iload=0

* -----------------------------------------------------------------------------
* Rail, reference and regulator
* -----------------------------------------------------------------------------
VRECT  vrect 0 {vrect}
XREF   vrect vref06 vref
XBIAS  vrect pb nb bok 0 nartic_bias
XLDO   vrect vref06 pb nb bok vdd12 0 x1 g2 nartic_ldo_open
VBRK   g2 x1 dc 0 ac 1
ILOAD  vdd12 0 dc {iload}
COUT   vdd12 0 20f

* wire loads as in nartic_ctl
XWPB   pb 0 cparasitic C=30f
XWNB   nb 0 cparasitic C=30f
XWVDD  vdd12 0 cparasitic C=100f
XWREF  vref06 0 cparasitic C=30f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* -----------------------------------------------------------------------------
* Loads 0, 1 uA and 20 uA
* -----------------------------------------------------------------------------
foreach load 0ua 1ua 20ua
  if $load = 0ua
    alterparam iload = 0
  else
    if $load = 1ua
      alterparam iload = 1u
    else
      alterparam iload = 20u
    end
  end
  reset

  * The operating point comes from a 150 us power-up with the sources at
  * their final values, so it is the state that the start mode hands over
  * and never a guess at the bistable nodes. reset clears the setting.
  optran 0 0 0 20n 150u 0
  op
  let vdd12_op = v(vdd12)
  let start_op = v(xldo.start)
  echo "vdd12_v_$load = $&vdd12_op"
  echo "start_v_$load = $&start_op"

  ac dec 40 10 100meg
  let loop = -v(x1) / v(g2)
  wrdata loop_$load loop
end
.endc

.end
