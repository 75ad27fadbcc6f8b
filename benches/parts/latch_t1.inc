* ============================================================================
* latch_t1.inc : integration time t1 and the latch nmos threshold
* ============================================================================

* Control lines of comparator_noise and comparator_trnoise. The deck sets
* kick_window, vth_passes and vth_key, and holds the twin XTLN of the latch
* nmos on the sources VTLND, VTLNG and VTLNS. The part leaves t1, vth, edge,
* cm_peak, supply, end_x1, end_x2 and end_p1, with the transient as the
* current plot.

* The first decision is discarded, and t1 is taken in the second.
tran 10p 52n 0 200p
set tran_plot = $curplot

let supply = v(vdd)[0]
let half   = supply / 2
let cm     = (v(xdut.p1) + v(xdut.p2)) / 2
meas tran edge when v(xdut.clki)=$&half rise=2
let kick_end = edge + kick_window
* The peak is sought within kick_window of the edge, and the fall from the
* edge on, so that a t1 shorter than the window is still found.
meas tran cm_peak max cm from=$&edge to=$&kick_end

* Threshold of the latch nmos at the end of t1
* The clki edge lifts p1, p2, x1 and x2 together, so the latch nmos
* reaches Vgs = Vth when p1 and p2 have fallen by Vth from their peak.
* Its threshold depends on its source, which is the end level itself, so
* the twin is biased at the transient's x1, x2 and p1 at the end of each
* pass's t1 and the pass repeats.
let vth = 0.35
let pass = 1
while pass le vth_passes
  let level = cm_peak - vth
  meas tran t1_end when cm=$&level fall=1 td=$&edge
  meas tran end_x1 find v(xdut.x1) at=$&t1_end
  meas tran end_x2 find v(xdut.x2) at=$&t1_end
  meas tran end_p1 find v(xdut.p1) at=$&t1_end
  set end_x1_value = "$&end_x1"
  set end_x2_value = "$&end_x2"
  set end_p1_value = "$&end_p1"
  alter vtlnd dc = $end_x1_value
  alter vtlng dc = $end_x2_value
  alter vtlns dc = $end_p1_value
  op
  let vth_op = @n.xtln.nsg13_lv_nmos$vth_key
  set vth_value = "$&vth_op"
  setplot $tran_plot
  let vth = $vth_value
  let pass = pass + 1
end
let t1 = t1_end - edge
