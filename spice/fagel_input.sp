.subckt fagel_input in b c e lin vcc vss

* dc block, 7 pF
* top plate on b, so the bottom plate's substrate capacitance hangs on the pad side
* 14 pF with LB at 3.4 nH gave 0.5 dB more IIP3 in the linearity mode, since it lowers the base's impedance at
* the tone spacing, but its larger plates cost 0.35 dB of the worst s11 over the corners and modes
xcdc b in cap_cmim w=68.5u l=68.5u

* added base-emitter capacitance, 0.75 pF
* it lowers the array's fT so LE grows well past the downbond, and a MIM moves less over the corners than the hbts
* 0.75 pF with the switch below off gives the 0.8 pF of the gain step's tuning
xcbe b e cap_cmim w=22.4u l=22.4u

* switched base-emitter capacitance, 0.75 pF, in only in the linearity mode
* the raised current lifts the array's fT, and this puts the effective fT back
* the switch's drain junction hangs on b through the MIM when it is off, so the switch is no wider than the
* linearity mode's noise needs, and its drain sits reverse biased from vcc through 52 kohm
* the gate is fed through 20 kohm so that it follows the rf on the source and drain
xcbesw b besw cap_cmim w=22.4u l=22.4u
xnbesw besw gate e vss sg13_lv_nmos w=160u l=0.13u ng=32
xrgate lin gate vss rhigh w=1u l=14u b=0
xrbias vcc besw vss rhigh w=1u l=35u b=0

* input array, 210 units of Nx=1 at 64 uA (1.02 mA/um2)
* j_opt is 26 uA (0.42 mA/um2, nfmin 0.217 dB), and 64 uA sits 0.015 dB up the flat floor
* rs-opt of one unit at 64 uA is 10.53 kohm, so the sweep asks for 210.6 units
* 210 units give 50.1 ohm and an exact 10 to 1 mirror with the 21 replica units
* selft=0 because the kit's self-heating stalls at zero current and at -40 C, and the rise here is under 1 K
xq1 c b e vss npn13G2 Nx=1 selft=0
xq2 c b e vss npn13G2 Nx=1 selft=0
xq3 c b e vss npn13G2 Nx=1 selft=0
xq4 c b e vss npn13G2 Nx=1 selft=0
xq5 c b e vss npn13G2 Nx=1 selft=0
xq6 c b e vss npn13G2 Nx=1 selft=0
xq7 c b e vss npn13G2 Nx=1 selft=0
xq8 c b e vss npn13G2 Nx=1 selft=0
xq9 c b e vss npn13G2 Nx=1 selft=0
xq10 c b e vss npn13G2 Nx=1 selft=0
xq11 c b e vss npn13G2 Nx=1 selft=0
xq12 c b e vss npn13G2 Nx=1 selft=0
xq13 c b e vss npn13G2 Nx=1 selft=0
xq14 c b e vss npn13G2 Nx=1 selft=0
xq15 c b e vss npn13G2 Nx=1 selft=0
xq16 c b e vss npn13G2 Nx=1 selft=0
xq17 c b e vss npn13G2 Nx=1 selft=0
xq18 c b e vss npn13G2 Nx=1 selft=0
xq19 c b e vss npn13G2 Nx=1 selft=0
xq20 c b e vss npn13G2 Nx=1 selft=0
xq21 c b e vss npn13G2 Nx=1 selft=0
xq22 c b e vss npn13G2 Nx=1 selft=0
xq23 c b e vss npn13G2 Nx=1 selft=0
xq24 c b e vss npn13G2 Nx=1 selft=0
xq25 c b e vss npn13G2 Nx=1 selft=0
xq26 c b e vss npn13G2 Nx=1 selft=0
xq27 c b e vss npn13G2 Nx=1 selft=0
xq28 c b e vss npn13G2 Nx=1 selft=0
xq29 c b e vss npn13G2 Nx=1 selft=0
xq30 c b e vss npn13G2 Nx=1 selft=0
xq31 c b e vss npn13G2 Nx=1 selft=0
xq32 c b e vss npn13G2 Nx=1 selft=0
xq33 c b e vss npn13G2 Nx=1 selft=0
xq34 c b e vss npn13G2 Nx=1 selft=0
xq35 c b e vss npn13G2 Nx=1 selft=0
xq36 c b e vss npn13G2 Nx=1 selft=0
xq37 c b e vss npn13G2 Nx=1 selft=0
xq38 c b e vss npn13G2 Nx=1 selft=0
xq39 c b e vss npn13G2 Nx=1 selft=0
xq40 c b e vss npn13G2 Nx=1 selft=0
xq41 c b e vss npn13G2 Nx=1 selft=0
xq42 c b e vss npn13G2 Nx=1 selft=0
xq43 c b e vss npn13G2 Nx=1 selft=0
xq44 c b e vss npn13G2 Nx=1 selft=0
xq45 c b e vss npn13G2 Nx=1 selft=0
xq46 c b e vss npn13G2 Nx=1 selft=0
xq47 c b e vss npn13G2 Nx=1 selft=0
xq48 c b e vss npn13G2 Nx=1 selft=0
xq49 c b e vss npn13G2 Nx=1 selft=0
xq50 c b e vss npn13G2 Nx=1 selft=0
xq51 c b e vss npn13G2 Nx=1 selft=0
xq52 c b e vss npn13G2 Nx=1 selft=0
xq53 c b e vss npn13G2 Nx=1 selft=0
xq54 c b e vss npn13G2 Nx=1 selft=0
xq55 c b e vss npn13G2 Nx=1 selft=0
xq56 c b e vss npn13G2 Nx=1 selft=0
xq57 c b e vss npn13G2 Nx=1 selft=0
xq58 c b e vss npn13G2 Nx=1 selft=0
xq59 c b e vss npn13G2 Nx=1 selft=0
xq60 c b e vss npn13G2 Nx=1 selft=0
xq61 c b e vss npn13G2 Nx=1 selft=0
xq62 c b e vss npn13G2 Nx=1 selft=0
xq63 c b e vss npn13G2 Nx=1 selft=0
xq64 c b e vss npn13G2 Nx=1 selft=0
xq65 c b e vss npn13G2 Nx=1 selft=0
xq66 c b e vss npn13G2 Nx=1 selft=0
xq67 c b e vss npn13G2 Nx=1 selft=0
xq68 c b e vss npn13G2 Nx=1 selft=0
xq69 c b e vss npn13G2 Nx=1 selft=0
xq70 c b e vss npn13G2 Nx=1 selft=0
xq71 c b e vss npn13G2 Nx=1 selft=0
xq72 c b e vss npn13G2 Nx=1 selft=0
xq73 c b e vss npn13G2 Nx=1 selft=0
xq74 c b e vss npn13G2 Nx=1 selft=0
xq75 c b e vss npn13G2 Nx=1 selft=0
xq76 c b e vss npn13G2 Nx=1 selft=0
xq77 c b e vss npn13G2 Nx=1 selft=0
xq78 c b e vss npn13G2 Nx=1 selft=0
xq79 c b e vss npn13G2 Nx=1 selft=0
xq80 c b e vss npn13G2 Nx=1 selft=0
xq81 c b e vss npn13G2 Nx=1 selft=0
xq82 c b e vss npn13G2 Nx=1 selft=0
xq83 c b e vss npn13G2 Nx=1 selft=0
xq84 c b e vss npn13G2 Nx=1 selft=0
xq85 c b e vss npn13G2 Nx=1 selft=0
xq86 c b e vss npn13G2 Nx=1 selft=0
xq87 c b e vss npn13G2 Nx=1 selft=0
xq88 c b e vss npn13G2 Nx=1 selft=0
xq89 c b e vss npn13G2 Nx=1 selft=0
xq90 c b e vss npn13G2 Nx=1 selft=0
xq91 c b e vss npn13G2 Nx=1 selft=0
xq92 c b e vss npn13G2 Nx=1 selft=0
xq93 c b e vss npn13G2 Nx=1 selft=0
xq94 c b e vss npn13G2 Nx=1 selft=0
xq95 c b e vss npn13G2 Nx=1 selft=0
xq96 c b e vss npn13G2 Nx=1 selft=0
xq97 c b e vss npn13G2 Nx=1 selft=0
xq98 c b e vss npn13G2 Nx=1 selft=0
xq99 c b e vss npn13G2 Nx=1 selft=0
xq100 c b e vss npn13G2 Nx=1 selft=0
xq101 c b e vss npn13G2 Nx=1 selft=0
xq102 c b e vss npn13G2 Nx=1 selft=0
xq103 c b e vss npn13G2 Nx=1 selft=0
xq104 c b e vss npn13G2 Nx=1 selft=0
xq105 c b e vss npn13G2 Nx=1 selft=0
xq106 c b e vss npn13G2 Nx=1 selft=0
xq107 c b e vss npn13G2 Nx=1 selft=0
xq108 c b e vss npn13G2 Nx=1 selft=0
xq109 c b e vss npn13G2 Nx=1 selft=0
xq110 c b e vss npn13G2 Nx=1 selft=0
xq111 c b e vss npn13G2 Nx=1 selft=0
xq112 c b e vss npn13G2 Nx=1 selft=0
xq113 c b e vss npn13G2 Nx=1 selft=0
xq114 c b e vss npn13G2 Nx=1 selft=0
xq115 c b e vss npn13G2 Nx=1 selft=0
xq116 c b e vss npn13G2 Nx=1 selft=0
xq117 c b e vss npn13G2 Nx=1 selft=0
xq118 c b e vss npn13G2 Nx=1 selft=0
xq119 c b e vss npn13G2 Nx=1 selft=0
xq120 c b e vss npn13G2 Nx=1 selft=0
xq121 c b e vss npn13G2 Nx=1 selft=0
xq122 c b e vss npn13G2 Nx=1 selft=0
xq123 c b e vss npn13G2 Nx=1 selft=0
xq124 c b e vss npn13G2 Nx=1 selft=0
xq125 c b e vss npn13G2 Nx=1 selft=0
xq126 c b e vss npn13G2 Nx=1 selft=0
xq127 c b e vss npn13G2 Nx=1 selft=0
xq128 c b e vss npn13G2 Nx=1 selft=0
xq129 c b e vss npn13G2 Nx=1 selft=0
xq130 c b e vss npn13G2 Nx=1 selft=0
xq131 c b e vss npn13G2 Nx=1 selft=0
xq132 c b e vss npn13G2 Nx=1 selft=0
xq133 c b e vss npn13G2 Nx=1 selft=0
xq134 c b e vss npn13G2 Nx=1 selft=0
xq135 c b e vss npn13G2 Nx=1 selft=0
xq136 c b e vss npn13G2 Nx=1 selft=0
xq137 c b e vss npn13G2 Nx=1 selft=0
xq138 c b e vss npn13G2 Nx=1 selft=0
xq139 c b e vss npn13G2 Nx=1 selft=0
xq140 c b e vss npn13G2 Nx=1 selft=0
xq141 c b e vss npn13G2 Nx=1 selft=0
xq142 c b e vss npn13G2 Nx=1 selft=0
xq143 c b e vss npn13G2 Nx=1 selft=0
xq144 c b e vss npn13G2 Nx=1 selft=0
xq145 c b e vss npn13G2 Nx=1 selft=0
xq146 c b e vss npn13G2 Nx=1 selft=0
xq147 c b e vss npn13G2 Nx=1 selft=0
xq148 c b e vss npn13G2 Nx=1 selft=0
xq149 c b e vss npn13G2 Nx=1 selft=0
xq150 c b e vss npn13G2 Nx=1 selft=0
xq151 c b e vss npn13G2 Nx=1 selft=0
xq152 c b e vss npn13G2 Nx=1 selft=0
xq153 c b e vss npn13G2 Nx=1 selft=0
xq154 c b e vss npn13G2 Nx=1 selft=0
xq155 c b e vss npn13G2 Nx=1 selft=0
xq156 c b e vss npn13G2 Nx=1 selft=0
xq157 c b e vss npn13G2 Nx=1 selft=0
xq158 c b e vss npn13G2 Nx=1 selft=0
xq159 c b e vss npn13G2 Nx=1 selft=0
xq160 c b e vss npn13G2 Nx=1 selft=0
xq161 c b e vss npn13G2 Nx=1 selft=0
xq162 c b e vss npn13G2 Nx=1 selft=0
xq163 c b e vss npn13G2 Nx=1 selft=0
xq164 c b e vss npn13G2 Nx=1 selft=0
xq165 c b e vss npn13G2 Nx=1 selft=0
xq166 c b e vss npn13G2 Nx=1 selft=0
xq167 c b e vss npn13G2 Nx=1 selft=0
xq168 c b e vss npn13G2 Nx=1 selft=0
xq169 c b e vss npn13G2 Nx=1 selft=0
xq170 c b e vss npn13G2 Nx=1 selft=0
xq171 c b e vss npn13G2 Nx=1 selft=0
xq172 c b e vss npn13G2 Nx=1 selft=0
xq173 c b e vss npn13G2 Nx=1 selft=0
xq174 c b e vss npn13G2 Nx=1 selft=0
xq175 c b e vss npn13G2 Nx=1 selft=0
xq176 c b e vss npn13G2 Nx=1 selft=0
xq177 c b e vss npn13G2 Nx=1 selft=0
xq178 c b e vss npn13G2 Nx=1 selft=0
xq179 c b e vss npn13G2 Nx=1 selft=0
xq180 c b e vss npn13G2 Nx=1 selft=0
xq181 c b e vss npn13G2 Nx=1 selft=0
xq182 c b e vss npn13G2 Nx=1 selft=0
xq183 c b e vss npn13G2 Nx=1 selft=0
xq184 c b e vss npn13G2 Nx=1 selft=0
xq185 c b e vss npn13G2 Nx=1 selft=0
xq186 c b e vss npn13G2 Nx=1 selft=0
xq187 c b e vss npn13G2 Nx=1 selft=0
xq188 c b e vss npn13G2 Nx=1 selft=0
xq189 c b e vss npn13G2 Nx=1 selft=0
xq190 c b e vss npn13G2 Nx=1 selft=0
xq191 c b e vss npn13G2 Nx=1 selft=0
xq192 c b e vss npn13G2 Nx=1 selft=0
xq193 c b e vss npn13G2 Nx=1 selft=0
xq194 c b e vss npn13G2 Nx=1 selft=0
xq195 c b e vss npn13G2 Nx=1 selft=0
xq196 c b e vss npn13G2 Nx=1 selft=0
xq197 c b e vss npn13G2 Nx=1 selft=0
xq198 c b e vss npn13G2 Nx=1 selft=0
xq199 c b e vss npn13G2 Nx=1 selft=0
xq200 c b e vss npn13G2 Nx=1 selft=0
xq201 c b e vss npn13G2 Nx=1 selft=0
xq202 c b e vss npn13G2 Nx=1 selft=0
xq203 c b e vss npn13G2 Nx=1 selft=0
xq204 c b e vss npn13G2 Nx=1 selft=0
xq205 c b e vss npn13G2 Nx=1 selft=0
xq206 c b e vss npn13G2 Nx=1 selft=0
xq207 c b e vss npn13G2 Nx=1 selft=0
xq208 c b e vss npn13G2 Nx=1 selft=0
xq209 c b e vss npn13G2 Nx=1 selft=0
xq210 c b e vss npn13G2 Nx=1 selft=0

.ends fagel_input
