* dialtune load network

.subckt dialtune_load drain vdd rfout vss

* choke: 11.95 nH, Q 15 at 915 MHz
lchoke vdd choke 11.95n
rchoke choke drain 4.6

* series branch: 19.4 nH with Q 15, then Cs, for a loaded Q of 4
lseries drain series 19.4n
rseries series series_r 7.43
xcs series_r rfout cap_cmim w=45.3u l=45.3u m=1

* L-section shunt: 50 ohm seen as 16 ohm
xcp rfout vss cap_cmim w=58.1u l=58.1u m=1

.ends
