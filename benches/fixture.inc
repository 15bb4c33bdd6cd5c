* Bench fixture shared by the decks of cielo-span: supplies at the corner's
* levels, the 20 uA reference, the trim code and release as sources at vcore
* levels through 1 kohm (the logic's drive), and the amplifier itself.
* The RF source and load are each deck's own.
.include ../spice/pa_top.spice
* starting guesses for the operating point, set by each deck from its own
.include nodeset.inc
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 relon=0
vsdd   vdd   0 {vdd}
vsddpa vddpa 0 {vdd}
vscore vcore 0 {vcore}
* reference: an off-chip 20 uA source; 100 Mohm output resistance (0.1% at
* 3.6 V) and 2 pF of pin and board
iiref  vdd iref dc 20u
riref  vdd iref 100meg
ciref  iref 0 2p
rc5 code5_s code5 1k
rc4 code4_s code4 1k
rc3 code3_s code3 1k
rc2 code2_s code2 1k
rc1 code1_s code1 1k
rc0 code0_s code0 1k
ec5 code5_s 0 vcore 0 {c5}
ec4 code4_s 0 vcore 0 {c4}
ec3 code3_s 0 vcore 0 {c3}
ec2 code2_s 0 vcore 0 {c2}
ec1 code1_s 0 vcore 0 {c1}
ec0 code0_s 0 vcore 0 {c0}
* the release: relon x vcore, less vcore from thold to trel (1 ns edges) when
* hold = 1 (the hold bench: held with the tone on, released, held again from
* thold2); with hold = 0, every other deck, the source is 0 V throughout
.param hold=0 trel=1 thold2=2
erel rels relm vcore 0 {relon}
vrelm relm 0 pwl(0 {-vcore*hold} {trel} {-vcore*hold} {trel+1n} 0 {thold2} 0 {thold2+1n} {-vcore*hold})
rrel rels rel 1k
xtop rfin rfout vdd vddpa vcore 0 iref code5 code4 code3 code2 code1 code0 cmp rel bias_ok pa_top
