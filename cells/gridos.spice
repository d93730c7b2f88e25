* gridos: sub-microwatt voltage-to-frequency converter (top level, included by the benches)
.subckt gridos VDDH VDDL VSS VIN EN FOUT
* blocks, one instance each; sizes are in the blocks' own files
xenbuf VDDH VDDL VSS EN ENB ENL ENLB gridos_enbuf
xfollower VDDH VSS VIN EN VCTRL gridos_follower
xvaractor OUTA OUTB VCTRL gridos_varactor
xring VDDL VSS VBN VBP ENL ENLB OUTA OUTB SP SN gridos_ring
xndbb VDDL VSS ENLB VBN gridos_ndbb
xpdbb VDDL VSS ENL VBP gridos_pdbb
xls VDDH VSS SN SP FOUT VBN gridos_ls
xwires VDDL VSS OUTA OUTB VCTRL SP SN VBN VBP ENL ENLB ENB FOUT gridos_wires
.ends gridos
