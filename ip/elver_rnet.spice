.subckt elver_rnet rs rf_out rf_sum vss

* RSET, 3 UNITS, RS TO VSS
* unit res_high_po W=2.85 L=175, about 20.1 kOhm at tt; 499 um2 puts Rf/Rset at 0.067 % sigma
XRS1 rs  rsa vss sky130_fd_pr__res_high_po W=2.85 L=175
XRS2 rsa rsb vss sky130_fd_pr__res_high_po W=2.85 L=175
XRS3 rsb vss vss sky130_fd_pr__res_high_po W=2.85 L=175

* RF, 5 UNITS, RF_OUT TO RF_SUM
* Rf/Rset = 5/3 by unit count, so full scale does not follow the sheet resistance
XRF1 rf_out rfa vss sky130_fd_pr__res_high_po W=2.85 L=175
XRF2 rfa    rfb vss sky130_fd_pr__res_high_po W=2.85 L=175
XRF3 rfb    rfc vss sky130_fd_pr__res_high_po W=2.85 L=175
XRF4 rfc    rfd vss sky130_fd_pr__res_high_po W=2.85 L=175
XRF5 rfd rf_sum vss sky130_fd_pr__res_high_po W=2.85 L=175

* DUMMIES AT BOTH ENDS OF THE ROW
* array order D B A B B A B A B D: centroids of Rset and Rf within 0.3 pitch
XRDUMMY1 vss vss vss sky130_fd_pr__res_high_po W=2.85 L=175
XRDUMMY2 vss vss vss sky130_fd_pr__res_high_po W=2.85 L=175

* FEEDBACK CAPACITOR
* MIM 50 x 50 um, 5.05 pF at tt, Rf Cf = 0.5 us: the ladder's channel charge on vsum at
* code 255 raises the noise gain with frequency (settling bench, bufloop)
XCF rf_sum rf_out sky130_fd_pr__cap_mim_m3_1 W=50 L=50
.ends elver_rnet
