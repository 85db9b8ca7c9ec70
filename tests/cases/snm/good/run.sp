* hold butterfly levels of this case
.param hold_vdda = 0.5
.param hold_vssa = 0
