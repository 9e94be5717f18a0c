* well_cell: the wells of the cascode leg on one test cell (layout/well_cell.py)
* MN_CAS sits in an isolated p-well over nBuLay (bulk NS), MP_CAS in its own n-well (bulk PS);
* the isolation ring and nBuLay are on VDDD, which is also the rail-side PMOS's n-well

.subckt well_cell OUT NS PS VBN VBP GP GN VDDA VDDD VSSA VSS
XMN_CAS OUT VBN NS NS sg13_lv_nmos w=20u l=0.13u ng=2
XMP_CAS OUT VBP PS PS sg13_lv_pmos w=20u l=0.13u ng=2
XMP_SW PS GP VDDA VDDD sg13_lv_pmos w=20u l=0.13u ng=2
XMN_SW NS GN VSSA VSS sg13_lv_nmos w=20u l=0.13u ng=2
.ends
