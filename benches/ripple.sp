Lomtrim read of the test pattern with supply and ground ripple
* The clock runs at 48.5 MHz so that ripple is not locked to the decisions: eight cycles after the
* last rb decision the read decision sees the opposite ripple phase. The co-simulated controller
* runs once a deck, so the opposite polarity of each phase is a run of its own (phase + 180).
.include pattern.inc
.include harness.inc
.param tclk=20.625n tstop=1.58u ripple_mvpp=80 ripple_phase=0
.include word.inc
.end
