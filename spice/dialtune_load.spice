* dialtune load network

.subckt dialtune_load drain vdd rfout vss

* choke: 11.95 nH, Q 15 at 915 MHz
lchoke vdd choke 11.95n
rchoke choke drain 4.6

* series branch: 18.0 nH with Q 15, then Cs
lseries drain series 18.0n
rseries series series_r 6.9
xcs series_r rfout cap_cmim w=48.95u l=48.95u m=1

* L-section shunt: 50 ohm seen as 16 ohm
xcp rfout vss cap_cmim w=58.1u l=58.1u m=1

.ends
