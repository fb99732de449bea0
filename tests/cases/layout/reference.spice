* reference of the test cell, in its own port order
.subckt cell vdd vss inp inn vcp sp vbn k=1
.ends cell
