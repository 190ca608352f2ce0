* gain1: first OTA's DC differential gain over its output swing, with the CMFB's DC relation
.param vdd=1.8 vcm=0.9 vrefp=1.3 vrefn=0.5
.param vcmi={vdd/3} ibias=10u servo=10 swing=0.45

Vdd vdd 0 {vdd}
Ib vdd ibias {ibias}
Xdut vdd 0 inp inn outp outn cmc cmref ibias ota1

* The input difference is servoed so that the output difference follows vt; at DC the loop only
* picks the operating point, and the gain is read from the pairs of output and input differences.
Vt vt 0 0
Einp inp 0 vol = '{vcmi} + {servo} * (v(vt) - v(outp) + v(outn)) / 2'
Einn inn 0 vol = '{vcmi} - {servo} * (v(vt) - v(outp) + v(outn)) / 2'

* the switched-capacitor CMFB holds the output midpoint at vcm plus cmc - cmref at DC
Ecm cmc 0 vol = 'v(outp) / 2 + v(outn) / 2 - {vcm} + v(cmref)'

.dc Vt {-2*swing} {2*swing} 10m

.control
set wr_singlescale
set wr_vecnames
run
wrdata gain.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
