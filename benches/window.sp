Lomtrim calibration on transistors and sense window of the data fuses
* The run stops after the read decision.
.include pattern.inc
.include harness.inc
.param tstop=1.3u decode_word=0
.include word.inc
.end
