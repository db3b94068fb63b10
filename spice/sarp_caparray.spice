* sarp_caparray: 1 pF sampling array, 16 cap_cmim units
.subckt sarp_caparray top bot
* 6.4 um square unit: 1.5 fF/um2 * 40.96 um2 + 40 aF/um * 25.6 um = 62.5 fF.
* The top (MIM) plate holds the charge; the bottom (Metal5) plate faces the
* substrate and is driven, so its parasitic stays off the held node.
xu0  top bot cap_cmim w=6.4u l=6.4u
xu1  top bot cap_cmim w=6.4u l=6.4u
xu2  top bot cap_cmim w=6.4u l=6.4u
xu3  top bot cap_cmim w=6.4u l=6.4u
xu4  top bot cap_cmim w=6.4u l=6.4u
xu5  top bot cap_cmim w=6.4u l=6.4u
xu6  top bot cap_cmim w=6.4u l=6.4u
xu7  top bot cap_cmim w=6.4u l=6.4u
xu8  top bot cap_cmim w=6.4u l=6.4u
xu9  top bot cap_cmim w=6.4u l=6.4u
xu10 top bot cap_cmim w=6.4u l=6.4u
xu11 top bot cap_cmim w=6.4u l=6.4u
xu12 top bot cap_cmim w=6.4u l=6.4u
xu13 top bot cap_cmim w=6.4u l=6.4u
xu14 top bot cap_cmim w=6.4u l=6.4u
xu15 top bot cap_cmim w=6.4u l=6.4u
.ends sarp_caparray
