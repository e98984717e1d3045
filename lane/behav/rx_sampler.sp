* rx_sampler, behavioural stand-in for bring-up

* Not part of the IP: the lane was first closed on this model, then on the
* transistor sampler.  Tap 3 mV a code, trim 2 mV a code about code 32.
.subckt rx_sampler in ref cal ck ckb dp dn tap0 tap1 tap2 tap3
+ trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
bx x vss v = (1-v(cal)/v(vdd))*(v(in)-v(ref))
+ - 0.003*(v(tap0)+2*v(tap1)+4*v(tap2)+8*v(tap3))/v(vdd)*(v(dp)-v(dn))/v(vdd)
+ - 0.002*((v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)+16*v(trim4)+32*v(trim5))/v(vdd)-32)
ab [x ck] [xd ckd] sampler_adc
aff xd ckd NULL NULL qd qbd sampler_ff
ad [qd qbd] [q qb] sampler_dac
.model sampler_adc adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model sampler_ff d_dff(clk_delay=3e-11 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12)
.model sampler_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1e-11 t_fall=1e-11)
.ends rx_sampler
