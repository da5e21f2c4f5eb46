* OFFSET AND POLARITY WORD
VB9 b9 0 {polarity*vdd}
VB8 b8 0 {floor(offset/64)*vdd}
VB7 b7 0 {(floor(offset/32)-2*floor(offset/64))*vdd}
VB6 b6 0 {(floor(offset/16)-2*floor(offset/32))*vdd}
VB5 b5 0 {(floor(offset/8)-2*floor(offset/16))*vdd}
VB4 b4 0 {(floor(offset/4)-2*floor(offset/8))*vdd}
VB3 b3 0 {(floor(offset/2)-2*floor(offset/4))*vdd}
VB2 b2 0 {(offset-2*floor(offset/2))*vdd}

* SEQUENCER AND PATTERN SOURCE
* d_cosim vectors run MSB first.
aadc [b9 b8 b7 b6 b5 b4 b3 b2 rst_n clk] [d9 d8 d7 d6 d5 d4 d3 d2 drst dclk] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay}
alogic [d9 d8 d7 d6 d5 d4 d3 d2 drst dclk] [dchip dframe dcode] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/stimulus.vvp"] delay={bridge_delay}
alevels [dcode dframe] [code_s frame_s] to_cmos
.model to_cmos dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
RCODE code_s code 100
RFRAME frame_s frame 100
achip [dchip] [chip] to_chip
.model to_chip dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
