Lomtrim powered-down current: before a read, after a read with clk running, with clk stopped, and the controller's leakage
* The chip's bias sink keeps running throughout, and the dynamic nodes start at mid-rail (DR-3, DR-8, DR-9).
.include pattern.inc
.include standby.inc
.include logic_leakage.inc
.end
