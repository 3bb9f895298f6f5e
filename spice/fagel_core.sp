.include fagel_input.sp
.include fagel_cascode.sp
.include fagel_bias.sp
.include fagel_cbias.sp
.include fagel_steer_node.sp
.include fagel_decap.sp
.include fagel_snubber.sp

.subckt fagel_core rfin e c2 vcc iref gndc vss feedb feeds vbb vbs gnds ref chain2 lin

xinput rfin b c1 e lin vcc vss fagel_input
xcascode c1 c2 cs vb vbb vbs vss fagel_cascode
xbias iref ref b e chain2 vss fagel_bias
xcbias vcc feedb feeds vb vbb vbs gndc vss fagel_cbias
xsteer vcc cs gnds vss fagel_steer_node
xdecap vcc vss fagel_decap
xsnubber c2 cs gndc vss fagel_snubber

.ends fagel_core
