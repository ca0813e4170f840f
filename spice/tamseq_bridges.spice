* Bridges between the sequencer's logic and the VDDL nets
.model tam_adc adc_bridge(in_low={0.4*vddl} in_high={0.6*vddl})
.model tam_dac dac_bridge(out_low=0 out_high={vddl} t_rise=0.2n t_fall=0.2n)
