.subckt lf vctrl hold vss
.ends
