.subckt flotac_package board avdd_board dvdd_board avdd avss dvdd dvss hit_out hit_board
+ pads_avdd=1 pads_avss=2 pads_dvdd=1 pads_dvss=2

* bond wires, 1 nH and 0.2 ohm a pad, pads of one domain in parallel; each domain has one supply
* pad and two ground pads, because the ground wires carry the output's return current into the
* substrate and avss
Lavdd avdd_board avdd_wire {1n/pads_avdd}
Ravdd avdd_wire avdd {0.2/pads_avdd}
Lavss board avss_wire {1n/pads_avss}
Ravss avss_wire avss {0.2/pads_avss}
Ldvdd dvdd_board dvdd_wire {1n/pads_dvdd}
Rdvdd dvdd_wire dvdd {0.2/pads_dvdd}
Ldvss board dvss_wire {1n/pads_dvss}
Rdvss dvss_wire dvss {0.2/pads_dvss}
Lhit hit_out hit_wire 1n
Rhit hit_wire hit_board 0.2

* the two grounds meet only through the substrate
Rsubstrate avss dvss 20

.ends flotac_package
