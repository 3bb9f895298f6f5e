.include board.sp

* the board with the mode logic itself in place of its settled output levels
.subckt fagel_board_logic p1 p2 vsup irefb clkb rst_nb gain_lowb lin_highb mode_ackb lin_ackb

xfixture p1 p2 vsup irefb rfin rfout vcc vccd iref gnde gndc gnds gndv fagel_fixture
xpins clkb rst_nb gain_lowb lin_highb mode_ackb lin_ackb clk rst_n gain_low lin_high mode_ack lin_ack gndv fagel_logic_pins

* vss shares the gndv downbond
xdut rfin rfout vcc vccd iref en_b en_s lin gnde gndc gnds gndv gndv fagel
xmode vccd clk rst_n gain_low lin_high en_b en_s mode_ack lin lin_ack gndv fagel_mode_cosim

.ends fagel_board_logic

* bond wires and pads of the logic's pins
.subckt fagel_logic_pins clkb rst_nb gain_lowb lin_highb mode_ackb lin_ackb clk rst_n gain_low lin_high mode_ack lin_ack gndv

xbondclk clkb clk fagel_coil l=1n q=20 srf=40g
cpadclk clk gndv 100f

xbondrst rst_nb rst_n fagel_coil l=1n q=20 srf=40g
cpadrst rst_n gndv 100f

xbondgain gain_lowb gain_low fagel_coil l=1n q=20 srf=40g
cpadgain gain_low gndv 100f

xbondlin lin_highb lin_high fagel_coil l=1n q=20 srf=40g
cpadlin lin_high gndv 100f

xbondack mode_ack mode_ackb fagel_coil l=1n q=20 srf=40g
cpadack mode_ack gndv 100f

xbondlinack lin_ack lin_ackb fagel_coil l=1n q=20 srf=40g
cpadlinack lin_ack gndv 100f

.ends fagel_logic_pins

* fagel_mode in Icarus (rtl/fagel_mode.sv through tests/logic/fagel_mode_cosim.sv, make cosim),
* between the pins' receivers and the kit's output buffers on vccd
.subckt fagel_mode_cosim vccd clk rst_n gain_low lin_high en_b en_s mode_ack lin lin_ack vss

* receivers, switching at half of vccd
rhalfup vccd half 100k
rhalfdown half vss 100k
areceive [%vd(clk half) %vd(rst_n half) %vd(gain_low half) %vd(lin_high half)] [dclk drst_n dgain_low dlin_high] fagel_receiver
.model fagel_receiver adc_bridge in_low=0 in_high=0 rise_delay=50p fall_delay=50p

* the bridge's output delay stands for the kit's reset flip-flop, clock to output about 150 ps at typical
alogic [dclk drst_n dgain_low dlin_high] [den_b_n den_s dmode_ack dlin dlin_ack] fagel_mode_rtl
.model fagel_mode_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/fagel_mode_cosim.vvp"] delay=150p

adriveb [den_b_n] [%vd(stateb vss)] fagel_driver_complement
adrive [den_s dmode_ack dlin dlin_ack] [%vd(states vss) %vd(stateack vss) %vd(statelin vss) %vd(statelinack vss)] fagel_driver
.model fagel_driver dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model fagel_driver_complement dac_bridge out_low={vdd} out_high=0 t_rise=50p t_fall=50p

xbufb en_b stateb vccd vss sg13g2_buf_2
xbufs en_s states vccd vss sg13g2_buf_2
xbufack mode_ack stateack vccd vss sg13g2_buf_2
xbuflin lin statelin vccd vss sg13g2_buf_2
xbuflinack lin_ack statelinack vccd vss sg13g2_buf_2

.ends fagel_mode_cosim
