* The cells of bench loop
* core_amp, extracted by the project
.subckt core_amp inp inn outp outn cmc ib vdd vss
.ends
* cmfb, extracted by Magic
.subckt cmfb outp outn cmc vcm ib vdd vss
.ends
* tnet, extracted by Magic
.subckt tnet inp outn inn outp vg s vss
.ends
* lo_driver
.subckt lo_driver lo tmid vg ib vdd vss
.ends
