* sa_1 bench copy: planted input offset, half on each input
* against opposes the data whatever its sign, fixed lowers D against DN,
* and common moves both inputs down together
bplant d_dut 0 v = v(d) - {against/2}*sgn(v(d) - v(dn)) - {fixed/2} - {common}
bplantn dn_dut 0 v = v(dn) + {against/2}*sgn(v(d) - v(dn)) + {fixed/2} - {common}
