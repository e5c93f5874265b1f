Rolna model: IIP3 against the emitter-base MIM Cex, and so against Ct
.include @FIXTURE@

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
@SWITCHES@
foreach cex @POINTS@
  altermod rolna_card c_b1_e1 = $cex
  tran @STEP@ 770n 260n @STEP@
  let vout = v(rfout)
  let vce2 = v(vce)
  wrdata point_$cex vout vce2
  destroy all
end
.endc
.end
