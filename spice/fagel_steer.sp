.subckt fagel_steer vcc vccd en_b en_s feedb feeds vbb vbs gndc vss

xswitchb vcc vccd en_b feedb vbb gndc vss fagel_switch
xswitchs vcc vccd en_s feeds vbs gndc vss fagel_switch

.ends fagel_steer

.subckt fagel_switch vcc vccd en feed base gndc vss

* gate drive on vccd, low while the group is on
xpdrive gate en vccd vccd sg13_lv_pmos w=4u l=0.13u ng=2
xndrive gate en vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* feed switch at the vcc end, 16 ohm, so an off group draws no feed current
xpfeed feed gate vcc vcc sg13_lv_pmos w=100u l=0.13u ng=20

* base pull-down to gndc, about 50 ohm, which empties the base bypass within a few nanoseconds
xnpull base gate gndc vss sg13_lv_nmos w=10u l=0.13u ng=2

.ends fagel_switch
