* centre-tapped tank inductor, lumped model of the off-core coil
* 2 x 2 nH with series loss for q = 10 at 2.4 ghz, so rp falls as f^2
.subckt inductor TP TN CT
lp TP np 2n
rp np CT 3.016
ln TN nn 2n
rn nn CT 3.016

* coil to substrate
cp TP 0 40f
cn TN 0 40f
.ends inductor
