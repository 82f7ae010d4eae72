* tv_pfdcp: the PFD and the charge pump as one drawn block (layout/tv_pfdcp.tcl): tv_pfd, the
* wires UP (upb) and DN (dn) from its outputs to the pump's input inverters, drawn equal in length
* and layers, and tv_pump with its replica amplifier. The dummy outputs of the PFD (dumu, dumd)
* are wired as far, to gate loads beside the pump's input inverters.
* Ports: ref, fb (the mux's ref_pd, fb_pd), win (the window), en (cp_en), ib_cp and ib_op (the
* bias currents, sunk by tv_bias), vctl (the control voltage, to the loop capacitor).
.subckt tv_pfdcp vdd vss ref fb win en ib_cp ib_op vctl
xpfd  vdd vss ref fb win upb dn tv_pfd
xpump vdd vss upb dn en ib_cp ib_op vctl tv_pump
.ends tv_pfdcp
