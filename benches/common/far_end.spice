* Far-end bench load: centre-tapped 100 ohm differential termination

.subckt far_end p n vss
cpadp p vss 200f
cpadn n vss 200f
rtermp p tap 50
rtermn n tap 50
* common-mode return, a short at the data rate
ctap tap vss 10p
.ends far_end
