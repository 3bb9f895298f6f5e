.include ../spice/fagel.sp

.param lb=4.6n cext_iref=5p

.subckt fagel_board p1 p2 vsup irefb

xfixture p1 p2 vsup irefb rfin rfout vcc iref gnde gndc gndv fagel_fixture

* vss shares the gndv downbond
xdut rfin rfout vcc iref gnde gndc gndv gndv fagel

.ends fagel_board

.subckt fagel_fixture p1 p2 vsup irefb rfin rfout vcc iref gnde gndc gndv

* self-resonances are estimates, about 5 GHz for a 0402 chip inductor and 40 to 60 GHz for wires
xlb p1 n1 fagel_coil l={lb} q=30 srf=5g
xbondin n1 rfin fagel_coil l=1n q=20 srf=40g
cpadin rfin gndv 100f

xbondout rfout p2 fagel_coil l=1n q=20 srf=40g
cpadout rfout gndv 100f

xbondvcc vsup vcc fagel_coil l=1n q=20 srf=40g
cpadvcc vcc gndv 100f

xbondiref irefb iref fagel_coil l=1n q=20 srf=40g
cpadiref iref gndv 100f
* board trace and reference source, 0 to 10 pF
cextiref irefb 0 {cext_iref}

xdowngnde gnde 0 fagel_coil l=0.15n q=20 srf=60g
xdowngndc gndc 0 fagel_coil l=0.15n q=20 srf=60g
xdowngndv gndv 0 fagel_coil l=0.15n q=20 srf=60g

.ends fagel_fixture
