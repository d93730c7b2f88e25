* gridos varactor pair
.subckt gridos_varactor OUTA OUTB VCTRL
* 8 x 2 um each: about a third of OUTA's charge over the timing ramp (the ring's own
* devices carry the rest), so the onset moves f by about 17% over the control window;
* L = 2 keeps overlap small against the channel charge of the onset
XVA VCTRL OUTA VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XVB VCTRL OUTB VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends gridos_varactor
