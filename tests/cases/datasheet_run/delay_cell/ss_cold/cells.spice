* The cells of bench delay_cell
.subckt delay_cell in out vctrl vdd vss
.ends
