* ishvane logic through d_cosim and its bridges

* the three 0.1 ns delays stand for the logic's 0.3 ns
.subckt logic rst_n p2 p3 p4 cx ca1 ca2 g1p g1n g2p g2n t1p t1n t2p t2n chop y3 y2 y1 y0
ainputs [rst_n p2 p3 p4 cx ca1 ca2 g1p g1n g2p g2n] [d_rst_n d_p2 d_p3 d_p4 d_cx d_ca1 d_ca2 d_g1p d_g1n d_g2p d_g2n] logic_inputs
alogic [d_rst_n d_p2 d_p3 d_p4 d_cx d_ca1 d_ca2 d_g1p d_g1n d_g2p d_g2n] [d_t1p d_t1n d_t2p d_t2n d_chop d_y3 d_y2 d_y1 d_y0] ishvane_logic
aoutputs [d_t1p d_t1n d_t2p d_t2n d_chop d_y3 d_y2 d_y1 d_y0] [t1p t1n t2p t2n chop y3 y2 y1 y0] logic_outputs
.model logic_inputs adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model ishvane_logic d_cosim(simulation="$ROOT/build/logic/ishvane_cosim.so" delay=0.1n)
.model logic_outputs dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.ends
