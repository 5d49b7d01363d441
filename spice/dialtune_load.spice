* dialtune load network

.subckt dialtune_load drain vdd rfout vss

* choke: 20 nH, Q 15 at 915 MHz
* Its ripple current costs more than the DC drop in its series R, so it is larger than 3 R of
* reactance: 20 nH took 2 points of drain efficiency back at slow_hot over 11.95 nH.
lchoke vdd choke 20n
rchoke choke drain 7.67

* series branch: 19.4 nH with Q 15, then Cs, for a loaded Q of 4
lseries drain series 19.4n
rseries series series_r 7.43
xcs series_r rfout cap_cmim w=45.3u l=45.3u m=1

* L-section shunt: 50 ohm seen as 16 ohm
xcp rfout vss cap_cmim w=58.1u l=58.1u m=1

.ends
