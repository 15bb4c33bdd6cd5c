* model_tx: the transistor chain of the model bench (benches/model.py): the
* whole amplifier through the shared fixture (benches/fixture.inc, which
* model.py places before these lines), driven through 50 ohm into a 50 ohm
* load as in the compress and pae benches. vsig's EMF is 2 amp, so amp^2 /
* (2 x 50 ohm) is the available power; ac 1 drives the ac analysis at the
* released operating point, whose gain (2 |v(rfout)|)^2 places the first
* driven record. model.py writes the control section: the trim search on the
* circuit's own comparator (as compress does), release, then the operating
* point and ac analysis, or one driven record.
.param amp=0.01 fsig=868e6
vsig src 0 dc 0 ac 1 sin(0 {2*amp} {fsig})
rsig src rfin 50
rload rfout 0 50
