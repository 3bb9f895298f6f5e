.subckt fagel_cascode e c cs vb vbb vbs vss

* base resistors, 2.5 ohm for the whole array, scaled by each group's share
* each keeps its group's base resistive above the bypass resonance, and with none mu falls to 0.8
xrbasea vb basea vss rppd w=22.9u l=0.5u b=0
xrbaseb vbb baseb vss rppd w=57.1u l=0.5u b=0
xrbases vbs bases vss rppd w=57.1u l=0.5u b=0

* group A, always on, 60 units
* 210 / 60 alone gives 10.9 dB, and the cascode bases' feedback from the output adds 0.8 to 1.6 dB in the high-gain mode
xqa1 c basea e vss npn13G2 Nx=1 selft=0
xqa2 c basea e vss npn13G2 Nx=1 selft=0
xqa3 c basea e vss npn13G2 Nx=1 selft=0
xqa4 c basea e vss npn13G2 Nx=1 selft=0
xqa5 c basea e vss npn13G2 Nx=1 selft=0
xqa6 c basea e vss npn13G2 Nx=1 selft=0
xqa7 c basea e vss npn13G2 Nx=1 selft=0
xqa8 c basea e vss npn13G2 Nx=1 selft=0
xqa9 c basea e vss npn13G2 Nx=1 selft=0
xqa10 c basea e vss npn13G2 Nx=1 selft=0
xqa11 c basea e vss npn13G2 Nx=1 selft=0
xqa12 c basea e vss npn13G2 Nx=1 selft=0
xqa13 c basea e vss npn13G2 Nx=1 selft=0
xqa14 c basea e vss npn13G2 Nx=1 selft=0
xqa15 c basea e vss npn13G2 Nx=1 selft=0
xqa16 c basea e vss npn13G2 Nx=1 selft=0
xqa17 c basea e vss npn13G2 Nx=1 selft=0
xqa18 c basea e vss npn13G2 Nx=1 selft=0
xqa19 c basea e vss npn13G2 Nx=1 selft=0
xqa20 c basea e vss npn13G2 Nx=1 selft=0
xqa21 c basea e vss npn13G2 Nx=1 selft=0
xqa22 c basea e vss npn13G2 Nx=1 selft=0
xqa23 c basea e vss npn13G2 Nx=1 selft=0
xqa24 c basea e vss npn13G2 Nx=1 selft=0
xqa25 c basea e vss npn13G2 Nx=1 selft=0
xqa26 c basea e vss npn13G2 Nx=1 selft=0
xqa27 c basea e vss npn13G2 Nx=1 selft=0
xqa28 c basea e vss npn13G2 Nx=1 selft=0
xqa29 c basea e vss npn13G2 Nx=1 selft=0
xqa30 c basea e vss npn13G2 Nx=1 selft=0
xqa31 c basea e vss npn13G2 Nx=1 selft=0
xqa32 c basea e vss npn13G2 Nx=1 selft=0
xqa33 c basea e vss npn13G2 Nx=1 selft=0
xqa34 c basea e vss npn13G2 Nx=1 selft=0
xqa35 c basea e vss npn13G2 Nx=1 selft=0
xqa36 c basea e vss npn13G2 Nx=1 selft=0
xqa37 c basea e vss npn13G2 Nx=1 selft=0
xqa38 c basea e vss npn13G2 Nx=1 selft=0
xqa39 c basea e vss npn13G2 Nx=1 selft=0
xqa40 c basea e vss npn13G2 Nx=1 selft=0
xqa41 c basea e vss npn13G2 Nx=1 selft=0
xqa42 c basea e vss npn13G2 Nx=1 selft=0
xqa43 c basea e vss npn13G2 Nx=1 selft=0
xqa44 c basea e vss npn13G2 Nx=1 selft=0
xqa45 c basea e vss npn13G2 Nx=1 selft=0
xqa46 c basea e vss npn13G2 Nx=1 selft=0
xqa47 c basea e vss npn13G2 Nx=1 selft=0
xqa48 c basea e vss npn13G2 Nx=1 selft=0
xqa49 c basea e vss npn13G2 Nx=1 selft=0
xqa50 c basea e vss npn13G2 Nx=1 selft=0
xqa51 c basea e vss npn13G2 Nx=1 selft=0
xqa52 c basea e vss npn13G2 Nx=1 selft=0
xqa53 c basea e vss npn13G2 Nx=1 selft=0
xqa54 c basea e vss npn13G2 Nx=1 selft=0
xqa55 c basea e vss npn13G2 Nx=1 selft=0
xqa56 c basea e vss npn13G2 Nx=1 selft=0
xqa57 c basea e vss npn13G2 Nx=1 selft=0
xqa58 c basea e vss npn13G2 Nx=1 selft=0
xqa59 c basea e vss npn13G2 Nx=1 selft=0
xqa60 c basea e vss npn13G2 Nx=1 selft=0

* group B, on in the high-gain mode, 150 units
xqb1 c baseb e vss npn13G2 Nx=1 selft=0
xqb2 c baseb e vss npn13G2 Nx=1 selft=0
xqb3 c baseb e vss npn13G2 Nx=1 selft=0
xqb4 c baseb e vss npn13G2 Nx=1 selft=0
xqb5 c baseb e vss npn13G2 Nx=1 selft=0
xqb6 c baseb e vss npn13G2 Nx=1 selft=0
xqb7 c baseb e vss npn13G2 Nx=1 selft=0
xqb8 c baseb e vss npn13G2 Nx=1 selft=0
xqb9 c baseb e vss npn13G2 Nx=1 selft=0
xqb10 c baseb e vss npn13G2 Nx=1 selft=0
xqb11 c baseb e vss npn13G2 Nx=1 selft=0
xqb12 c baseb e vss npn13G2 Nx=1 selft=0
xqb13 c baseb e vss npn13G2 Nx=1 selft=0
xqb14 c baseb e vss npn13G2 Nx=1 selft=0
xqb15 c baseb e vss npn13G2 Nx=1 selft=0
xqb16 c baseb e vss npn13G2 Nx=1 selft=0
xqb17 c baseb e vss npn13G2 Nx=1 selft=0
xqb18 c baseb e vss npn13G2 Nx=1 selft=0
xqb19 c baseb e vss npn13G2 Nx=1 selft=0
xqb20 c baseb e vss npn13G2 Nx=1 selft=0
xqb21 c baseb e vss npn13G2 Nx=1 selft=0
xqb22 c baseb e vss npn13G2 Nx=1 selft=0
xqb23 c baseb e vss npn13G2 Nx=1 selft=0
xqb24 c baseb e vss npn13G2 Nx=1 selft=0
xqb25 c baseb e vss npn13G2 Nx=1 selft=0
xqb26 c baseb e vss npn13G2 Nx=1 selft=0
xqb27 c baseb e vss npn13G2 Nx=1 selft=0
xqb28 c baseb e vss npn13G2 Nx=1 selft=0
xqb29 c baseb e vss npn13G2 Nx=1 selft=0
xqb30 c baseb e vss npn13G2 Nx=1 selft=0
xqb31 c baseb e vss npn13G2 Nx=1 selft=0
xqb32 c baseb e vss npn13G2 Nx=1 selft=0
xqb33 c baseb e vss npn13G2 Nx=1 selft=0
xqb34 c baseb e vss npn13G2 Nx=1 selft=0
xqb35 c baseb e vss npn13G2 Nx=1 selft=0
xqb36 c baseb e vss npn13G2 Nx=1 selft=0
xqb37 c baseb e vss npn13G2 Nx=1 selft=0
xqb38 c baseb e vss npn13G2 Nx=1 selft=0
xqb39 c baseb e vss npn13G2 Nx=1 selft=0
xqb40 c baseb e vss npn13G2 Nx=1 selft=0
xqb41 c baseb e vss npn13G2 Nx=1 selft=0
xqb42 c baseb e vss npn13G2 Nx=1 selft=0
xqb43 c baseb e vss npn13G2 Nx=1 selft=0
xqb44 c baseb e vss npn13G2 Nx=1 selft=0
xqb45 c baseb e vss npn13G2 Nx=1 selft=0
xqb46 c baseb e vss npn13G2 Nx=1 selft=0
xqb47 c baseb e vss npn13G2 Nx=1 selft=0
xqb48 c baseb e vss npn13G2 Nx=1 selft=0
xqb49 c baseb e vss npn13G2 Nx=1 selft=0
xqb50 c baseb e vss npn13G2 Nx=1 selft=0
xqb51 c baseb e vss npn13G2 Nx=1 selft=0
xqb52 c baseb e vss npn13G2 Nx=1 selft=0
xqb53 c baseb e vss npn13G2 Nx=1 selft=0
xqb54 c baseb e vss npn13G2 Nx=1 selft=0
xqb55 c baseb e vss npn13G2 Nx=1 selft=0
xqb56 c baseb e vss npn13G2 Nx=1 selft=0
xqb57 c baseb e vss npn13G2 Nx=1 selft=0
xqb58 c baseb e vss npn13G2 Nx=1 selft=0
xqb59 c baseb e vss npn13G2 Nx=1 selft=0
xqb60 c baseb e vss npn13G2 Nx=1 selft=0
xqb61 c baseb e vss npn13G2 Nx=1 selft=0
xqb62 c baseb e vss npn13G2 Nx=1 selft=0
xqb63 c baseb e vss npn13G2 Nx=1 selft=0
xqb64 c baseb e vss npn13G2 Nx=1 selft=0
xqb65 c baseb e vss npn13G2 Nx=1 selft=0
xqb66 c baseb e vss npn13G2 Nx=1 selft=0
xqb67 c baseb e vss npn13G2 Nx=1 selft=0
xqb68 c baseb e vss npn13G2 Nx=1 selft=0
xqb69 c baseb e vss npn13G2 Nx=1 selft=0
xqb70 c baseb e vss npn13G2 Nx=1 selft=0
xqb71 c baseb e vss npn13G2 Nx=1 selft=0
xqb72 c baseb e vss npn13G2 Nx=1 selft=0
xqb73 c baseb e vss npn13G2 Nx=1 selft=0
xqb74 c baseb e vss npn13G2 Nx=1 selft=0
xqb75 c baseb e vss npn13G2 Nx=1 selft=0
xqb76 c baseb e vss npn13G2 Nx=1 selft=0
xqb77 c baseb e vss npn13G2 Nx=1 selft=0
xqb78 c baseb e vss npn13G2 Nx=1 selft=0
xqb79 c baseb e vss npn13G2 Nx=1 selft=0
xqb80 c baseb e vss npn13G2 Nx=1 selft=0
xqb81 c baseb e vss npn13G2 Nx=1 selft=0
xqb82 c baseb e vss npn13G2 Nx=1 selft=0
xqb83 c baseb e vss npn13G2 Nx=1 selft=0
xqb84 c baseb e vss npn13G2 Nx=1 selft=0
xqb85 c baseb e vss npn13G2 Nx=1 selft=0
xqb86 c baseb e vss npn13G2 Nx=1 selft=0
xqb87 c baseb e vss npn13G2 Nx=1 selft=0
xqb88 c baseb e vss npn13G2 Nx=1 selft=0
xqb89 c baseb e vss npn13G2 Nx=1 selft=0
xqb90 c baseb e vss npn13G2 Nx=1 selft=0
xqb91 c baseb e vss npn13G2 Nx=1 selft=0
xqb92 c baseb e vss npn13G2 Nx=1 selft=0
xqb93 c baseb e vss npn13G2 Nx=1 selft=0
xqb94 c baseb e vss npn13G2 Nx=1 selft=0
xqb95 c baseb e vss npn13G2 Nx=1 selft=0
xqb96 c baseb e vss npn13G2 Nx=1 selft=0
xqb97 c baseb e vss npn13G2 Nx=1 selft=0
xqb98 c baseb e vss npn13G2 Nx=1 selft=0
xqb99 c baseb e vss npn13G2 Nx=1 selft=0
xqb100 c baseb e vss npn13G2 Nx=1 selft=0
xqb101 c baseb e vss npn13G2 Nx=1 selft=0
xqb102 c baseb e vss npn13G2 Nx=1 selft=0
xqb103 c baseb e vss npn13G2 Nx=1 selft=0
xqb104 c baseb e vss npn13G2 Nx=1 selft=0
xqb105 c baseb e vss npn13G2 Nx=1 selft=0
xqb106 c baseb e vss npn13G2 Nx=1 selft=0
xqb107 c baseb e vss npn13G2 Nx=1 selft=0
xqb108 c baseb e vss npn13G2 Nx=1 selft=0
xqb109 c baseb e vss npn13G2 Nx=1 selft=0
xqb110 c baseb e vss npn13G2 Nx=1 selft=0
xqb111 c baseb e vss npn13G2 Nx=1 selft=0
xqb112 c baseb e vss npn13G2 Nx=1 selft=0
xqb113 c baseb e vss npn13G2 Nx=1 selft=0
xqb114 c baseb e vss npn13G2 Nx=1 selft=0
xqb115 c baseb e vss npn13G2 Nx=1 selft=0
xqb116 c baseb e vss npn13G2 Nx=1 selft=0
xqb117 c baseb e vss npn13G2 Nx=1 selft=0
xqb118 c baseb e vss npn13G2 Nx=1 selft=0
xqb119 c baseb e vss npn13G2 Nx=1 selft=0
xqb120 c baseb e vss npn13G2 Nx=1 selft=0
xqb121 c baseb e vss npn13G2 Nx=1 selft=0
xqb122 c baseb e vss npn13G2 Nx=1 selft=0
xqb123 c baseb e vss npn13G2 Nx=1 selft=0
xqb124 c baseb e vss npn13G2 Nx=1 selft=0
xqb125 c baseb e vss npn13G2 Nx=1 selft=0
xqb126 c baseb e vss npn13G2 Nx=1 selft=0
xqb127 c baseb e vss npn13G2 Nx=1 selft=0
xqb128 c baseb e vss npn13G2 Nx=1 selft=0
xqb129 c baseb e vss npn13G2 Nx=1 selft=0
xqb130 c baseb e vss npn13G2 Nx=1 selft=0
xqb131 c baseb e vss npn13G2 Nx=1 selft=0
xqb132 c baseb e vss npn13G2 Nx=1 selft=0
xqb133 c baseb e vss npn13G2 Nx=1 selft=0
xqb134 c baseb e vss npn13G2 Nx=1 selft=0
xqb135 c baseb e vss npn13G2 Nx=1 selft=0
xqb136 c baseb e vss npn13G2 Nx=1 selft=0
xqb137 c baseb e vss npn13G2 Nx=1 selft=0
xqb138 c baseb e vss npn13G2 Nx=1 selft=0
xqb139 c baseb e vss npn13G2 Nx=1 selft=0
xqb140 c baseb e vss npn13G2 Nx=1 selft=0
xqb141 c baseb e vss npn13G2 Nx=1 selft=0
xqb142 c baseb e vss npn13G2 Nx=1 selft=0
xqb143 c baseb e vss npn13G2 Nx=1 selft=0
xqb144 c baseb e vss npn13G2 Nx=1 selft=0
xqb145 c baseb e vss npn13G2 Nx=1 selft=0
xqb146 c baseb e vss npn13G2 Nx=1 selft=0
xqb147 c baseb e vss npn13G2 Nx=1 selft=0
xqb148 c baseb e vss npn13G2 Nx=1 selft=0
xqb149 c baseb e vss npn13G2 Nx=1 selft=0
xqb150 c baseb e vss npn13G2 Nx=1 selft=0

* group S, on in the low-gain mode, 150 units, the size of B so that the input array keeps its operating point
xqs1 cs bases e vss npn13G2 Nx=1 selft=0
xqs2 cs bases e vss npn13G2 Nx=1 selft=0
xqs3 cs bases e vss npn13G2 Nx=1 selft=0
xqs4 cs bases e vss npn13G2 Nx=1 selft=0
xqs5 cs bases e vss npn13G2 Nx=1 selft=0
xqs6 cs bases e vss npn13G2 Nx=1 selft=0
xqs7 cs bases e vss npn13G2 Nx=1 selft=0
xqs8 cs bases e vss npn13G2 Nx=1 selft=0
xqs9 cs bases e vss npn13G2 Nx=1 selft=0
xqs10 cs bases e vss npn13G2 Nx=1 selft=0
xqs11 cs bases e vss npn13G2 Nx=1 selft=0
xqs12 cs bases e vss npn13G2 Nx=1 selft=0
xqs13 cs bases e vss npn13G2 Nx=1 selft=0
xqs14 cs bases e vss npn13G2 Nx=1 selft=0
xqs15 cs bases e vss npn13G2 Nx=1 selft=0
xqs16 cs bases e vss npn13G2 Nx=1 selft=0
xqs17 cs bases e vss npn13G2 Nx=1 selft=0
xqs18 cs bases e vss npn13G2 Nx=1 selft=0
xqs19 cs bases e vss npn13G2 Nx=1 selft=0
xqs20 cs bases e vss npn13G2 Nx=1 selft=0
xqs21 cs bases e vss npn13G2 Nx=1 selft=0
xqs22 cs bases e vss npn13G2 Nx=1 selft=0
xqs23 cs bases e vss npn13G2 Nx=1 selft=0
xqs24 cs bases e vss npn13G2 Nx=1 selft=0
xqs25 cs bases e vss npn13G2 Nx=1 selft=0
xqs26 cs bases e vss npn13G2 Nx=1 selft=0
xqs27 cs bases e vss npn13G2 Nx=1 selft=0
xqs28 cs bases e vss npn13G2 Nx=1 selft=0
xqs29 cs bases e vss npn13G2 Nx=1 selft=0
xqs30 cs bases e vss npn13G2 Nx=1 selft=0
xqs31 cs bases e vss npn13G2 Nx=1 selft=0
xqs32 cs bases e vss npn13G2 Nx=1 selft=0
xqs33 cs bases e vss npn13G2 Nx=1 selft=0
xqs34 cs bases e vss npn13G2 Nx=1 selft=0
xqs35 cs bases e vss npn13G2 Nx=1 selft=0
xqs36 cs bases e vss npn13G2 Nx=1 selft=0
xqs37 cs bases e vss npn13G2 Nx=1 selft=0
xqs38 cs bases e vss npn13G2 Nx=1 selft=0
xqs39 cs bases e vss npn13G2 Nx=1 selft=0
xqs40 cs bases e vss npn13G2 Nx=1 selft=0
xqs41 cs bases e vss npn13G2 Nx=1 selft=0
xqs42 cs bases e vss npn13G2 Nx=1 selft=0
xqs43 cs bases e vss npn13G2 Nx=1 selft=0
xqs44 cs bases e vss npn13G2 Nx=1 selft=0
xqs45 cs bases e vss npn13G2 Nx=1 selft=0
xqs46 cs bases e vss npn13G2 Nx=1 selft=0
xqs47 cs bases e vss npn13G2 Nx=1 selft=0
xqs48 cs bases e vss npn13G2 Nx=1 selft=0
xqs49 cs bases e vss npn13G2 Nx=1 selft=0
xqs50 cs bases e vss npn13G2 Nx=1 selft=0
xqs51 cs bases e vss npn13G2 Nx=1 selft=0
xqs52 cs bases e vss npn13G2 Nx=1 selft=0
xqs53 cs bases e vss npn13G2 Nx=1 selft=0
xqs54 cs bases e vss npn13G2 Nx=1 selft=0
xqs55 cs bases e vss npn13G2 Nx=1 selft=0
xqs56 cs bases e vss npn13G2 Nx=1 selft=0
xqs57 cs bases e vss npn13G2 Nx=1 selft=0
xqs58 cs bases e vss npn13G2 Nx=1 selft=0
xqs59 cs bases e vss npn13G2 Nx=1 selft=0
xqs60 cs bases e vss npn13G2 Nx=1 selft=0
xqs61 cs bases e vss npn13G2 Nx=1 selft=0
xqs62 cs bases e vss npn13G2 Nx=1 selft=0
xqs63 cs bases e vss npn13G2 Nx=1 selft=0
xqs64 cs bases e vss npn13G2 Nx=1 selft=0
xqs65 cs bases e vss npn13G2 Nx=1 selft=0
xqs66 cs bases e vss npn13G2 Nx=1 selft=0
xqs67 cs bases e vss npn13G2 Nx=1 selft=0
xqs68 cs bases e vss npn13G2 Nx=1 selft=0
xqs69 cs bases e vss npn13G2 Nx=1 selft=0
xqs70 cs bases e vss npn13G2 Nx=1 selft=0
xqs71 cs bases e vss npn13G2 Nx=1 selft=0
xqs72 cs bases e vss npn13G2 Nx=1 selft=0
xqs73 cs bases e vss npn13G2 Nx=1 selft=0
xqs74 cs bases e vss npn13G2 Nx=1 selft=0
xqs75 cs bases e vss npn13G2 Nx=1 selft=0
xqs76 cs bases e vss npn13G2 Nx=1 selft=0
xqs77 cs bases e vss npn13G2 Nx=1 selft=0
xqs78 cs bases e vss npn13G2 Nx=1 selft=0
xqs79 cs bases e vss npn13G2 Nx=1 selft=0
xqs80 cs bases e vss npn13G2 Nx=1 selft=0
xqs81 cs bases e vss npn13G2 Nx=1 selft=0
xqs82 cs bases e vss npn13G2 Nx=1 selft=0
xqs83 cs bases e vss npn13G2 Nx=1 selft=0
xqs84 cs bases e vss npn13G2 Nx=1 selft=0
xqs85 cs bases e vss npn13G2 Nx=1 selft=0
xqs86 cs bases e vss npn13G2 Nx=1 selft=0
xqs87 cs bases e vss npn13G2 Nx=1 selft=0
xqs88 cs bases e vss npn13G2 Nx=1 selft=0
xqs89 cs bases e vss npn13G2 Nx=1 selft=0
xqs90 cs bases e vss npn13G2 Nx=1 selft=0
xqs91 cs bases e vss npn13G2 Nx=1 selft=0
xqs92 cs bases e vss npn13G2 Nx=1 selft=0
xqs93 cs bases e vss npn13G2 Nx=1 selft=0
xqs94 cs bases e vss npn13G2 Nx=1 selft=0
xqs95 cs bases e vss npn13G2 Nx=1 selft=0
xqs96 cs bases e vss npn13G2 Nx=1 selft=0
xqs97 cs bases e vss npn13G2 Nx=1 selft=0
xqs98 cs bases e vss npn13G2 Nx=1 selft=0
xqs99 cs bases e vss npn13G2 Nx=1 selft=0
xqs100 cs bases e vss npn13G2 Nx=1 selft=0
xqs101 cs bases e vss npn13G2 Nx=1 selft=0
xqs102 cs bases e vss npn13G2 Nx=1 selft=0
xqs103 cs bases e vss npn13G2 Nx=1 selft=0
xqs104 cs bases e vss npn13G2 Nx=1 selft=0
xqs105 cs bases e vss npn13G2 Nx=1 selft=0
xqs106 cs bases e vss npn13G2 Nx=1 selft=0
xqs107 cs bases e vss npn13G2 Nx=1 selft=0
xqs108 cs bases e vss npn13G2 Nx=1 selft=0
xqs109 cs bases e vss npn13G2 Nx=1 selft=0
xqs110 cs bases e vss npn13G2 Nx=1 selft=0
xqs111 cs bases e vss npn13G2 Nx=1 selft=0
xqs112 cs bases e vss npn13G2 Nx=1 selft=0
xqs113 cs bases e vss npn13G2 Nx=1 selft=0
xqs114 cs bases e vss npn13G2 Nx=1 selft=0
xqs115 cs bases e vss npn13G2 Nx=1 selft=0
xqs116 cs bases e vss npn13G2 Nx=1 selft=0
xqs117 cs bases e vss npn13G2 Nx=1 selft=0
xqs118 cs bases e vss npn13G2 Nx=1 selft=0
xqs119 cs bases e vss npn13G2 Nx=1 selft=0
xqs120 cs bases e vss npn13G2 Nx=1 selft=0
xqs121 cs bases e vss npn13G2 Nx=1 selft=0
xqs122 cs bases e vss npn13G2 Nx=1 selft=0
xqs123 cs bases e vss npn13G2 Nx=1 selft=0
xqs124 cs bases e vss npn13G2 Nx=1 selft=0
xqs125 cs bases e vss npn13G2 Nx=1 selft=0
xqs126 cs bases e vss npn13G2 Nx=1 selft=0
xqs127 cs bases e vss npn13G2 Nx=1 selft=0
xqs128 cs bases e vss npn13G2 Nx=1 selft=0
xqs129 cs bases e vss npn13G2 Nx=1 selft=0
xqs130 cs bases e vss npn13G2 Nx=1 selft=0
xqs131 cs bases e vss npn13G2 Nx=1 selft=0
xqs132 cs bases e vss npn13G2 Nx=1 selft=0
xqs133 cs bases e vss npn13G2 Nx=1 selft=0
xqs134 cs bases e vss npn13G2 Nx=1 selft=0
xqs135 cs bases e vss npn13G2 Nx=1 selft=0
xqs136 cs bases e vss npn13G2 Nx=1 selft=0
xqs137 cs bases e vss npn13G2 Nx=1 selft=0
xqs138 cs bases e vss npn13G2 Nx=1 selft=0
xqs139 cs bases e vss npn13G2 Nx=1 selft=0
xqs140 cs bases e vss npn13G2 Nx=1 selft=0
xqs141 cs bases e vss npn13G2 Nx=1 selft=0
xqs142 cs bases e vss npn13G2 Nx=1 selft=0
xqs143 cs bases e vss npn13G2 Nx=1 selft=0
xqs144 cs bases e vss npn13G2 Nx=1 selft=0
xqs145 cs bases e vss npn13G2 Nx=1 selft=0
xqs146 cs bases e vss npn13G2 Nx=1 selft=0
xqs147 cs bases e vss npn13G2 Nx=1 selft=0
xqs148 cs bases e vss npn13G2 Nx=1 selft=0
xqs149 cs bases e vss npn13G2 Nx=1 selft=0
xqs150 cs bases e vss npn13G2 Nx=1 selft=0

.ends fagel_cascode
