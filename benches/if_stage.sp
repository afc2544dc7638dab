* IF stage load
.subckt if_stage p n vss
* 0.25 pF at about 1.5 fF/um2
xcap_p p vss cap_cmim w=12.85u l=12.85u
xcap_n n vss cap_cmim w=12.85u l=12.85u
* 20 kohm at about 7 ohm a square
xres p n vss rsil w=0.5u l=1428u b=0
.ends if_stage
