* PSP channel current sign: each switch type in both orientations

.include header.spice

* NMOS conducting from drain to source, and from source to drain
vdn1 dn1 0 0.3
xn1 dn1 gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
vdn2 dn2 0 -0.3
xn2 dn2 gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
vgn gn 0 1.2

* PMOS conducting from source to drain, and from drain to source
vdp1 dp1 0 0.9
xp1 dp1 0 sp bp sg13_lv_pmos w=10u l=0.13u ng=1
vdp2 dp2 0 1.5
xp2 dp2 0 sp bp sg13_lv_pmos w=10u l=0.13u ng=1
vsp sp 0 1.2
vbp bp 0 1.5

.control
set num_threads=1
op
print @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[sdint] i(vdn1) > ids_sign.txt
print @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[sdint] i(vdn2) >> ids_sign.txt
print @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[sdint] i(vdp1) >> ids_sign.txt
print @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[sdint] i(vdp2) >> ids_sign.txt
.endc

.end
