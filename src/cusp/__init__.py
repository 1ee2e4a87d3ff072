"""cusp-glitch: Liberty toolkit and ngspice characteriser for sky130_fd_sc_hd sequential cells."""
