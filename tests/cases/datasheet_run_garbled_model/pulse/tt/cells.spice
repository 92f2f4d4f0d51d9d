* The cells of bench pulse
* core, extracted by Magic
.subckt core t0 outp outn vdd vss
.ends
