* ============================================================================
* clock.inc : 32 MHz clock CLK of the comparator benches
* ============================================================================

* The clock comes from a bridge, because a PULSE edge that meets a bridge
* event stops trap integration. CLK is low for the first half period.
VCTL  ctl    0      0
AOSC  ctl    clkd   oscillator
ABRG  [clkd] [clk]  bridge
.model oscillator d_osc(cntl_array=[-1 1] freq_array=[32e6 32e6] duty_cycle=0.5
+                       init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+                        t_rise=100p t_fall=100p)
