Rolna model: IIP3 against the collector-base voltage of Q1
.include @FIXTURE@

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
@SWITCHES@
foreach vcb @POINTS@
  altermod rolna_card vcb1 = $vcb
  tran @STEP@ 770n 260n @STEP@
  let vout = v(rfout)
  let vce2 = v(vce)
  wrdata point_$vcb vout vce2
  destroy all
end
.endc
.end
