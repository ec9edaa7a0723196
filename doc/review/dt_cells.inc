* cells for the dead-time generator, IHP SG13G2 lv devices
.subckt inv a y vdd vss wn=0.3u wp=0.6u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends
.subckt nor2 a b y vdd vss
XP1 m a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XP2 y b m vdd sg13_lv_pmos w=1.2u l=0.13u
XN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u
XN2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
* delay cell: fast rise (strong pull-down of n1), slow fall (starved pull-up charging MOS cap)
.subckt dcell x d vdd vss
XMN n1 x vss vss sg13_lv_nmos w=2u l=0.13u
XMP n1 x vdd vdd sg13_lv_pmos w=0.15u l={lst}
XC  vss n1 vss vss sg13_lv_nmos w=2u l=2u
XI1 n1 d vdd vss inv wn=0.6u wp=1.2u
.ends
* small fast-rise, slow-fall cell for the fix (delays the releasing edge of each NOR input)
.subckt dq x d vdd vss
XMN n1 x vss vss sg13_lv_nmos w=1u l=0.13u
XMP n1 x vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XC  vss n1 vss vss sg13_lv_nmos w=1u l=1u
XI1 n1 d vdd vss inv wn=0.6u wp=1.2u
.ends
