# Level shifter drains off their contacts

In the first code slice the drain lines of the level shifter columns were drawn at the PMOS contact offset (0.69 um for the 1 um long sg13_hv PMOS) for both devices of the column. The NMOS in those columns is 0.45 um long, so its contacts sit 0.415 um from the gate. Magic's DRC showed it as "Metal1 overlap of Via1" at 40 places, and the NMOS drains of MNL and MNM would have been left open.

## Fix

Each column now carries its own NMOS and PMOS contact offsets. The drain line runs at the NMOS offset up to a short Metal2 jog at y 10.3 um and at the PMOS offset above it, and the gate lines follow the source side of each device. LVS in `signoff run signoff/dialtune_bank.toml` then matched all 87 devices.
