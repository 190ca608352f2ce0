* both integrators with every load, switches frozen by DC levels, DC set by the bench alone
* phase2 = 1 freezes the ph2 state (first integrator integrates), phase2 = 0 the ph1 state

Vddf vddf 0 {vdd}
Xbiasf vddf 0 ib1f ib2f ibuff vcmif bias

* references of its own, so that the clocked copy's charge on the bench references cannot move it
Vfrefp fvrefp 0 {vrefp}
Vfrefn fvrefn 0 {vrefn}
Vfcm fvcm 0 {vcm}

* frozen switch controls; the held bit is 1, so the p side's DAC sits on vrefp
Vfph1 fph1 0 {vdd*(1-phase2)}
Vfph1b fph1b 0 {vdd*phase2}
Vfph1d fph1d 0 {vdd*(1-phase2)}
Vfph1db fph1db 0 {vdd*phase2}
Vfph2 fph2 0 {vdd*phase2}
Vfph2b fph2b 0 {vdd*(1-phase2)}
Vfph2d fph2d 0 {vdd*phase2}
Vfph2db fph2db 0 {vdd*(1-phase2)}
Vfsel1h fsel1h 0 {vdd*phase2}
Vfsel1hb fsel1hb 0 {vdd*(1-phase2)}
Vfsel2h fsel2h 0 {vdd*(1-phase2)}
Vfsel2hb fsel2hb 0 {vdd*phase2}
Vflo flo 0 0
Vfhi fhi 0 {vdd}

* input at vcm through the source resistors
Rfsp fvcm finp 1k
Rfsn fvcm finn 1k

* first integrator; x is the network side of each output, y the OTA's own pin
Xint1f vddf 0 finp finn fvrefp fvrefn fvcm vcmif ib1f
+ fph1 fph1b fph1d fph1db fph2 fph2b fph2d fph2db flo fhi fhi flo
+ fsel1h fsel1hb flo fhi flo fhi x1p x1n y1p y1n fvg1p fvg1n fcmc1 fcmref1 integrator1

* second integrator, sampling x1 in ph2
Xint2f vddf 0 x1p x1n fvrefp fvrefn fvcm vcmif ib2f
+ fph1 fph1b fph1d fph1db fph2 fph2b fph2d fph2db flo fhi
+ fsel2h fsel2hb flo fhi x2p x2n y2p y2n fvg2p fvg2n fcmc2 fcmref2 integrator2

* comparator precharging and test buffer off, with its pad loads
Xcompf vddf 0 x2p x2n flo fq fqb comparator
Xbuff vddf 0 x1p x1n ftp ftn flo fhi ibuff buffer
Cftp ftp 0 10p
Cftn ftn 0 10p

* injection at each OTA output; steps in the series sources cross-check the margins in a transient
V1ip x1p y1p dc 0 ac 0 pwl(0 0 {tdm} 0 {tdm+1n} {step1*stepdm/2} {tcm} {step1*stepdm/2} {tcm+1n} {step1*(stepdm/2+stepcm)})
V1in x1n y1n dc 0 ac 0 pwl(0 0 {tdm} 0 {tdm+1n} {-step1*stepdm/2} {tcm} {-step1*stepdm/2} {tcm+1n} {step1*(stepcm-stepdm/2)})
I1ip 0 x1p dc 0 ac 0
I1in 0 x1n dc 0 ac 0
V2ip x2p y2p dc 0 ac 0 pwl(0 0 {tdm} 0 {tdm+1n} {step2*stepdm/2} {tcm} {step2*stepdm/2} {tcm+1n} {step2*(stepdm/2+stepcm)})
V2in x2n y2n dc 0 ac 0 pwl(0 0 {tdm} 0 {tdm+1n} {-step2*stepdm/2} {tcm} {-step2*stepdm/2} {tcm+1n} {step2*(stepcm-stepdm/2)})
I2ip 0 x2p dc 0 ac 0
I2in 0 x2n dc 0 ac 0

* DC paths: each virtual ground at vcmi plus half the output difference, and cmref - vcm from the
* output midpoint into cmc. A virtual ground tied to its own output gives the operating point a second
* solution, outputs high and input pair cut off, which the solver found at ss_cold, so the DC path
* carries the difference alone and the CMFB's relation sets the common mode.
* The series offsets stay at zero for noise1. The stability decks set them from their clocked run,
* so that each capacitor and cmc take the voltages that the switches keep in operation.
* They are conductances rather than resistors because a gigaohm resistor would add its own noise.
Eh1p h1p 0 x1p x1n 0.5
Eh1n h1n 0 x1n x1p 0.5
Eb1p fvg1p ob1p vcmif 0 1
Vo1p ob1p nb1p 0
Gb1p nb1p h1p nb1p h1p {1/rbig}
Eb1n fvg1n ob1n vcmif 0 1
Vo1n ob1n nb1n 0
Gb1n nb1n h1n nb1n h1n {1/rbig}
Gm1p x1p m1 x1p m1 {1/rbig}
Gm1n x1n m1 x1n m1 {1/rbig}
Ec1 fcmc1 oc1 fcmref1 fvcm 1
Voc1 oc1 nc1 0
Gc1 nc1 m1 nc1 m1 {1/rbig}

Eh2p h2p 0 x2p x2n 0.5
Eh2n h2n 0 x2n x2p 0.5
Eb2p fvg2p ob2p vcmif 0 1
Vo2p ob2p nb2p 0
Gb2p nb2p h2p nb2p h2p {1/rbig}
Eb2n fvg2n ob2n vcmif 0 1
Vo2n ob2n nb2n 0
Gb2n nb2n h2n nb2n h2n {1/rbig}
Gm2p x2p m2 x2p m2 {1/rbig}
Gm2n x2n m2 x2n m2 {1/rbig}
Ec2 fcmc2 oc2 fcmref2 fvcm 1
Voc2 oc2 nc2 0
Gc2 nc2 m2 nc2 m2 {1/rbig}
