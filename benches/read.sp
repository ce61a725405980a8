Lomtrim power-up read of the test pattern
.include pattern.inc
.include harness.inc
.param tstop=1.52u
.include word.inc
.end
