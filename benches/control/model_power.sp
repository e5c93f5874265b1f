Rolna model: IIP3 and IM3 against tone power
.include @FIXTURE@

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
@SWITCHES@
foreach power @POINTS@
  let emf = 0.02 * 10 ^ (($power + 30) / 20)
  alter @vtone1[sin] = [ 0 $&emf 2.436e9 ]
  alter @vtone2[sin] = [ 0 $&emf 2.444e9 ]
  tran @STEP@ 770n 260n @STEP@
  let vout = v(rfout)
  let vce2 = v(vce)
  wrdata point_$power vout vce2
  destroy all
end
.endc
.end
