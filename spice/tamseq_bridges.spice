* Bridges between the sequencer's logic and the VDDL nets
.model tam_adc adc_bridge(in_low={0.4*vddl} in_high={0.6*vddl})
* 1 ns edges, as a 1.2 V gate gives into its wire. With 0.2 ns edges the black write, which
* raises fourteen WR lines at once, stopped whole-column frames with "timestep too small".
.model tam_dac dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
