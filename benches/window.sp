Lomtrim calibration on transistors and sense window of the data fuses
* The run stops after the read decision.
.include pattern.inc
.include harness.inc
.param tstop=1.15u
.include word.inc
.end
