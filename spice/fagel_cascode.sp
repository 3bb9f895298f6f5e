.subckt fagel_cascode e c vb vss

* 2.5 ohm in series with the bases keeps the common base resistive above the bypass resonance
* its noise reaches the input through cbc of the input array, and it lowers Re(Zin), but with none mu falls to 0.8
xrbase vb base vss rppd w=80u l=0.5u b=0

* 210 units at the input array's density
xq1 c base e vss npn13G2 Nx=1 selft=0
xq2 c base e vss npn13G2 Nx=1 selft=0
xq3 c base e vss npn13G2 Nx=1 selft=0
xq4 c base e vss npn13G2 Nx=1 selft=0
xq5 c base e vss npn13G2 Nx=1 selft=0
xq6 c base e vss npn13G2 Nx=1 selft=0
xq7 c base e vss npn13G2 Nx=1 selft=0
xq8 c base e vss npn13G2 Nx=1 selft=0
xq9 c base e vss npn13G2 Nx=1 selft=0
xq10 c base e vss npn13G2 Nx=1 selft=0
xq11 c base e vss npn13G2 Nx=1 selft=0
xq12 c base e vss npn13G2 Nx=1 selft=0
xq13 c base e vss npn13G2 Nx=1 selft=0
xq14 c base e vss npn13G2 Nx=1 selft=0
xq15 c base e vss npn13G2 Nx=1 selft=0
xq16 c base e vss npn13G2 Nx=1 selft=0
xq17 c base e vss npn13G2 Nx=1 selft=0
xq18 c base e vss npn13G2 Nx=1 selft=0
xq19 c base e vss npn13G2 Nx=1 selft=0
xq20 c base e vss npn13G2 Nx=1 selft=0
xq21 c base e vss npn13G2 Nx=1 selft=0
xq22 c base e vss npn13G2 Nx=1 selft=0
xq23 c base e vss npn13G2 Nx=1 selft=0
xq24 c base e vss npn13G2 Nx=1 selft=0
xq25 c base e vss npn13G2 Nx=1 selft=0
xq26 c base e vss npn13G2 Nx=1 selft=0
xq27 c base e vss npn13G2 Nx=1 selft=0
xq28 c base e vss npn13G2 Nx=1 selft=0
xq29 c base e vss npn13G2 Nx=1 selft=0
xq30 c base e vss npn13G2 Nx=1 selft=0
xq31 c base e vss npn13G2 Nx=1 selft=0
xq32 c base e vss npn13G2 Nx=1 selft=0
xq33 c base e vss npn13G2 Nx=1 selft=0
xq34 c base e vss npn13G2 Nx=1 selft=0
xq35 c base e vss npn13G2 Nx=1 selft=0
xq36 c base e vss npn13G2 Nx=1 selft=0
xq37 c base e vss npn13G2 Nx=1 selft=0
xq38 c base e vss npn13G2 Nx=1 selft=0
xq39 c base e vss npn13G2 Nx=1 selft=0
xq40 c base e vss npn13G2 Nx=1 selft=0
xq41 c base e vss npn13G2 Nx=1 selft=0
xq42 c base e vss npn13G2 Nx=1 selft=0
xq43 c base e vss npn13G2 Nx=1 selft=0
xq44 c base e vss npn13G2 Nx=1 selft=0
xq45 c base e vss npn13G2 Nx=1 selft=0
xq46 c base e vss npn13G2 Nx=1 selft=0
xq47 c base e vss npn13G2 Nx=1 selft=0
xq48 c base e vss npn13G2 Nx=1 selft=0
xq49 c base e vss npn13G2 Nx=1 selft=0
xq50 c base e vss npn13G2 Nx=1 selft=0
xq51 c base e vss npn13G2 Nx=1 selft=0
xq52 c base e vss npn13G2 Nx=1 selft=0
xq53 c base e vss npn13G2 Nx=1 selft=0
xq54 c base e vss npn13G2 Nx=1 selft=0
xq55 c base e vss npn13G2 Nx=1 selft=0
xq56 c base e vss npn13G2 Nx=1 selft=0
xq57 c base e vss npn13G2 Nx=1 selft=0
xq58 c base e vss npn13G2 Nx=1 selft=0
xq59 c base e vss npn13G2 Nx=1 selft=0
xq60 c base e vss npn13G2 Nx=1 selft=0
xq61 c base e vss npn13G2 Nx=1 selft=0
xq62 c base e vss npn13G2 Nx=1 selft=0
xq63 c base e vss npn13G2 Nx=1 selft=0
xq64 c base e vss npn13G2 Nx=1 selft=0
xq65 c base e vss npn13G2 Nx=1 selft=0
xq66 c base e vss npn13G2 Nx=1 selft=0
xq67 c base e vss npn13G2 Nx=1 selft=0
xq68 c base e vss npn13G2 Nx=1 selft=0
xq69 c base e vss npn13G2 Nx=1 selft=0
xq70 c base e vss npn13G2 Nx=1 selft=0
xq71 c base e vss npn13G2 Nx=1 selft=0
xq72 c base e vss npn13G2 Nx=1 selft=0
xq73 c base e vss npn13G2 Nx=1 selft=0
xq74 c base e vss npn13G2 Nx=1 selft=0
xq75 c base e vss npn13G2 Nx=1 selft=0
xq76 c base e vss npn13G2 Nx=1 selft=0
xq77 c base e vss npn13G2 Nx=1 selft=0
xq78 c base e vss npn13G2 Nx=1 selft=0
xq79 c base e vss npn13G2 Nx=1 selft=0
xq80 c base e vss npn13G2 Nx=1 selft=0
xq81 c base e vss npn13G2 Nx=1 selft=0
xq82 c base e vss npn13G2 Nx=1 selft=0
xq83 c base e vss npn13G2 Nx=1 selft=0
xq84 c base e vss npn13G2 Nx=1 selft=0
xq85 c base e vss npn13G2 Nx=1 selft=0
xq86 c base e vss npn13G2 Nx=1 selft=0
xq87 c base e vss npn13G2 Nx=1 selft=0
xq88 c base e vss npn13G2 Nx=1 selft=0
xq89 c base e vss npn13G2 Nx=1 selft=0
xq90 c base e vss npn13G2 Nx=1 selft=0
xq91 c base e vss npn13G2 Nx=1 selft=0
xq92 c base e vss npn13G2 Nx=1 selft=0
xq93 c base e vss npn13G2 Nx=1 selft=0
xq94 c base e vss npn13G2 Nx=1 selft=0
xq95 c base e vss npn13G2 Nx=1 selft=0
xq96 c base e vss npn13G2 Nx=1 selft=0
xq97 c base e vss npn13G2 Nx=1 selft=0
xq98 c base e vss npn13G2 Nx=1 selft=0
xq99 c base e vss npn13G2 Nx=1 selft=0
xq100 c base e vss npn13G2 Nx=1 selft=0
xq101 c base e vss npn13G2 Nx=1 selft=0
xq102 c base e vss npn13G2 Nx=1 selft=0
xq103 c base e vss npn13G2 Nx=1 selft=0
xq104 c base e vss npn13G2 Nx=1 selft=0
xq105 c base e vss npn13G2 Nx=1 selft=0
xq106 c base e vss npn13G2 Nx=1 selft=0
xq107 c base e vss npn13G2 Nx=1 selft=0
xq108 c base e vss npn13G2 Nx=1 selft=0
xq109 c base e vss npn13G2 Nx=1 selft=0
xq110 c base e vss npn13G2 Nx=1 selft=0
xq111 c base e vss npn13G2 Nx=1 selft=0
xq112 c base e vss npn13G2 Nx=1 selft=0
xq113 c base e vss npn13G2 Nx=1 selft=0
xq114 c base e vss npn13G2 Nx=1 selft=0
xq115 c base e vss npn13G2 Nx=1 selft=0
xq116 c base e vss npn13G2 Nx=1 selft=0
xq117 c base e vss npn13G2 Nx=1 selft=0
xq118 c base e vss npn13G2 Nx=1 selft=0
xq119 c base e vss npn13G2 Nx=1 selft=0
xq120 c base e vss npn13G2 Nx=1 selft=0
xq121 c base e vss npn13G2 Nx=1 selft=0
xq122 c base e vss npn13G2 Nx=1 selft=0
xq123 c base e vss npn13G2 Nx=1 selft=0
xq124 c base e vss npn13G2 Nx=1 selft=0
xq125 c base e vss npn13G2 Nx=1 selft=0
xq126 c base e vss npn13G2 Nx=1 selft=0
xq127 c base e vss npn13G2 Nx=1 selft=0
xq128 c base e vss npn13G2 Nx=1 selft=0
xq129 c base e vss npn13G2 Nx=1 selft=0
xq130 c base e vss npn13G2 Nx=1 selft=0
xq131 c base e vss npn13G2 Nx=1 selft=0
xq132 c base e vss npn13G2 Nx=1 selft=0
xq133 c base e vss npn13G2 Nx=1 selft=0
xq134 c base e vss npn13G2 Nx=1 selft=0
xq135 c base e vss npn13G2 Nx=1 selft=0
xq136 c base e vss npn13G2 Nx=1 selft=0
xq137 c base e vss npn13G2 Nx=1 selft=0
xq138 c base e vss npn13G2 Nx=1 selft=0
xq139 c base e vss npn13G2 Nx=1 selft=0
xq140 c base e vss npn13G2 Nx=1 selft=0
xq141 c base e vss npn13G2 Nx=1 selft=0
xq142 c base e vss npn13G2 Nx=1 selft=0
xq143 c base e vss npn13G2 Nx=1 selft=0
xq144 c base e vss npn13G2 Nx=1 selft=0
xq145 c base e vss npn13G2 Nx=1 selft=0
xq146 c base e vss npn13G2 Nx=1 selft=0
xq147 c base e vss npn13G2 Nx=1 selft=0
xq148 c base e vss npn13G2 Nx=1 selft=0
xq149 c base e vss npn13G2 Nx=1 selft=0
xq150 c base e vss npn13G2 Nx=1 selft=0
xq151 c base e vss npn13G2 Nx=1 selft=0
xq152 c base e vss npn13G2 Nx=1 selft=0
xq153 c base e vss npn13G2 Nx=1 selft=0
xq154 c base e vss npn13G2 Nx=1 selft=0
xq155 c base e vss npn13G2 Nx=1 selft=0
xq156 c base e vss npn13G2 Nx=1 selft=0
xq157 c base e vss npn13G2 Nx=1 selft=0
xq158 c base e vss npn13G2 Nx=1 selft=0
xq159 c base e vss npn13G2 Nx=1 selft=0
xq160 c base e vss npn13G2 Nx=1 selft=0
xq161 c base e vss npn13G2 Nx=1 selft=0
xq162 c base e vss npn13G2 Nx=1 selft=0
xq163 c base e vss npn13G2 Nx=1 selft=0
xq164 c base e vss npn13G2 Nx=1 selft=0
xq165 c base e vss npn13G2 Nx=1 selft=0
xq166 c base e vss npn13G2 Nx=1 selft=0
xq167 c base e vss npn13G2 Nx=1 selft=0
xq168 c base e vss npn13G2 Nx=1 selft=0
xq169 c base e vss npn13G2 Nx=1 selft=0
xq170 c base e vss npn13G2 Nx=1 selft=0
xq171 c base e vss npn13G2 Nx=1 selft=0
xq172 c base e vss npn13G2 Nx=1 selft=0
xq173 c base e vss npn13G2 Nx=1 selft=0
xq174 c base e vss npn13G2 Nx=1 selft=0
xq175 c base e vss npn13G2 Nx=1 selft=0
xq176 c base e vss npn13G2 Nx=1 selft=0
xq177 c base e vss npn13G2 Nx=1 selft=0
xq178 c base e vss npn13G2 Nx=1 selft=0
xq179 c base e vss npn13G2 Nx=1 selft=0
xq180 c base e vss npn13G2 Nx=1 selft=0
xq181 c base e vss npn13G2 Nx=1 selft=0
xq182 c base e vss npn13G2 Nx=1 selft=0
xq183 c base e vss npn13G2 Nx=1 selft=0
xq184 c base e vss npn13G2 Nx=1 selft=0
xq185 c base e vss npn13G2 Nx=1 selft=0
xq186 c base e vss npn13G2 Nx=1 selft=0
xq187 c base e vss npn13G2 Nx=1 selft=0
xq188 c base e vss npn13G2 Nx=1 selft=0
xq189 c base e vss npn13G2 Nx=1 selft=0
xq190 c base e vss npn13G2 Nx=1 selft=0
xq191 c base e vss npn13G2 Nx=1 selft=0
xq192 c base e vss npn13G2 Nx=1 selft=0
xq193 c base e vss npn13G2 Nx=1 selft=0
xq194 c base e vss npn13G2 Nx=1 selft=0
xq195 c base e vss npn13G2 Nx=1 selft=0
xq196 c base e vss npn13G2 Nx=1 selft=0
xq197 c base e vss npn13G2 Nx=1 selft=0
xq198 c base e vss npn13G2 Nx=1 selft=0
xq199 c base e vss npn13G2 Nx=1 selft=0
xq200 c base e vss npn13G2 Nx=1 selft=0
xq201 c base e vss npn13G2 Nx=1 selft=0
xq202 c base e vss npn13G2 Nx=1 selft=0
xq203 c base e vss npn13G2 Nx=1 selft=0
xq204 c base e vss npn13G2 Nx=1 selft=0
xq205 c base e vss npn13G2 Nx=1 selft=0
xq206 c base e vss npn13G2 Nx=1 selft=0
xq207 c base e vss npn13G2 Nx=1 selft=0
xq208 c base e vss npn13G2 Nx=1 selft=0
xq209 c base e vss npn13G2 Nx=1 selft=0
xq210 c base e vss npn13G2 Nx=1 selft=0

.ends fagel_cascode
