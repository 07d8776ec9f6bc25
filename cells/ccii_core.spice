* ccii_core: follower, output stage and Z mirrors (the drawn block)

* XS is Mf's side of the X joint; the level above joins it to X at the pin.
* The balance servo, each Z-mirror regulation loop and each class-AB replica loop leave their
* cells through a port pair, shorted here.
.subckt ccii_core VDD VSS Y X XS Z vbn vbp vbpc vbnc en enb
Xfollower VDD VSS Y XS A B vbn vbpc vbnc en enb servo servo ccii_follower
Xoutput VDD VSS A B X vbn vbp en enb abp abp abn abn ccii_output
Xzmirror VDD VSS A B X Z vbn vbp vbpc vbnc rn rn rp rp en enb ccii_zmirror
.ends ccii_core
