* inverter written with the SPICE forms the reader accepts: comment lines (also indented), inline comments,
* continuation lines and a closing .end
  * an indented comment
.subckt ifpac_12t__inv_1 A VGND VNB VPB VPWR Y   $ pins in the order of the cells/ schematic
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.665 ; the pull-down
+ l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ w=0.8 l=0.15
.ends
.end
