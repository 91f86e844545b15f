* Supply-move detector at rest
vsupply vdd 0 {vdd}

* bias the buffer
xbias vdd 0 ib_ota ib_amp ib_vb ib_tmr bias_gen
xota_diode ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtmr_diode ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive the input and release hold
vref ref 0 0.9
rref ref vin 1k
rhold hold 0 1k

xdut vdd 0 vin out ib_amp ib_vb hold qfg_buffer
cload out 0 30p

* draw extra current from the comparator node
* The search runs from 20 nA into quiet to 40 nA out of it, so a die that
* already rests with det high still gives a crossing, at a negative margin.
idrain xdut.quiet 0 dc 0

.control
save v(vdd) v(xdut.det) v(xdut.quiet)

* read det and quiet at rest
op
let det_rest_mv = v(xdut.det) * 1e3
let quiet_rest_v = v(xdut.quiet)
echo "det_rest_mv = $&det_rest_mv"
echo "quiet_rest_v = $&quiet_rest_v"

* find the drain current that lifts det to half the supply
* A bisection of operating points, because a dc sweep of this node needs gmin
* stepping at every point and takes minutes.
set low = -20e-9
set high = 40e-9
repeat 16
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter idrain dc = $middle
  op
  if v(xdut.det) > 0.5 * v(vdd)
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let rest_margin_na = ($low + $high) / 2 * 1e9
echo "rest_margin_na = $&rest_margin_na"
.endc
.end
