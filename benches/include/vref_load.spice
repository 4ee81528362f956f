* vref_load: what vref drives on the chip, on its own supply so that it stays out of the core's current

.subckt vref_load vld vss vref

* wiring to the ADC and the brown-out comparator
XW vref vss cparasitic c=500f

* ADC reference buffer input
XPA da vref taila vld sg13_lv_pmos w=4u l=0.5u ng=1
XPB db vdiv taila vld sg13_lv_pmos w=4u l=0.5u ng=1
XRA vld taila vss rhigh w=0.5u l=20u
XRDA da vss vss rhigh w=0.5u l=10u
XRDB db vss vss rhigh w=0.5u l=10u

* brown-out comparator input pair, against a divided supply
XPC dc vref tailc vld sg13_lv_pmos w=4u l=0.5u ng=1
XPD dd vdiv tailc vld sg13_lv_pmos w=4u l=0.5u ng=1
XRC vld tailc vss rhigh w=0.5u l=20u
XRDC dc vss vss rhigh w=0.5u l=10u
XRDD dd vss vss rhigh w=0.5u l=10u
XR1 vld vdiv vss rhigh w=0.5u l=40u
XR2 vdiv vss vss rhigh w=0.5u l=40u
.ends vref_load
