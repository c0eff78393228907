* wake-up sequencer in co-simulation with icarus verilog
.subckt seqcosim dvdd vss en rst_n clk en_bias en_amp en_ctl ready

* input bridges
ainputs [%vd(en vss) %vd(rst_n vss) %vd(clk vss)] [en_d rst_n_d clk_d] seqin
.model seqin adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* logic
alogic [en_d rst_n_d clk_d] [en_bias_d en_amp_d en_ctl_d ready_d] seqlogic
.model seqlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* output bridges
aoutputs [en_bias_d en_amp_d en_ctl_d ready_d] [%vd(en_bias_a vss) %vd(en_amp_a vss) %vd(en_ctl_a vss) %vd(ready_a vss)] seqout
.model seqout dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n

* output cells
xbias en_bias_a en_bias dvdd vss seqbuffer
xamp en_amp_a en_amp dvdd vss seqbuffer
xctl en_ctl_a en_ctl dvdd vss seqbuffer
xready ready_a ready dvdd vss seqbuffer
.ends seqcosim

.subckt seqbuffer in out dvdd vss
* first stage of the kit's buf_1 cell
xn1 mid in vss vss sg13_lv_nmos w=0.55u l=0.13u
xp1 mid in dvdd dvdd sg13_lv_pmos w=0.84u l=0.13u
* output stage of the kit's buf_1 cell
xn2 out mid vss vss sg13_lv_nmos w=0.74u l=0.13u
xp2 out mid dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u
.ends seqbuffer
