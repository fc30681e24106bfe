* ------------------------------------------------------------------------------
* dfe_mux.sp   loop-unrolled DFE selection with holding latches
* ------------------------------------------------------------------------------
* The mux TGs of each phase are also its holding latch. Their enables are the
* phase clock gated with the other phase's held decision in one complex gate,
* so the select reaches the TGs in two gate delays and the latch closes a gate
* and an inverter after the clock falls. The loop budget counts on that delay.

.subckt dfe_mux even_hi even_lo odd_hi odd_lo ck ckb dfe_en sel_force sel d_even d_odd vdd vss

* ------------------------------------------------------------------------------
* Mode decode
* ------------------------------------------------------------------------------
* follow = dfe_en and not sel_force. Otherwise force_hi or force_lo holds the
* select of both phases: hi when dfe_en is low or sel is high, lo when sel_force
* is high with sel low.
Nsf_p    sfb        sel_force   vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nsf_n    sfb        sel_force   vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nsl_p    slb        sel         vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nsl_n    slb        sel         vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfa_p1   follow_b   dfe_en      vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfa_p2   follow_b   sfb         vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfa_n1   follow_b   dfe_en      fa_s       vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfa_n2   fa_s       sfb         vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfb_p    follow     follow_b    vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfb_n    follow     follow_b    vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfh_p1   hi_ok      sel_force   vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfh_p2   hi_ok      slb         vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfh_n1   hi_ok      sel_force   fh_s       vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfh_n2   fh_s       slb         vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfl_p    lo_ok      hi_ok       vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nfl_n    lo_ok      hi_ok       vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum

Nxh_p1   xh_u       follow      vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nxh_p2   force_hi   lo_ok       xh_u       vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nxh_n1   force_hi   follow      vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nxh_n2   force_hi   lo_ok       vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nxl_p1   xl_u       follow      vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nxl_p2   force_lo   hi_ok       xl_u       vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nxl_n1   force_lo   follow      vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum
Nxl_n2   force_lo   hi_ok       vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static, minimum

* ------------------------------------------------------------------------------
* Even enables
* ------------------------------------------------------------------------------
Ngeh_n1  enb_ehi    ck          geh_s      vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ clock next to output
Ngeh_n2  geh_s      follow      geh_t      vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ stack of three
Ngeh_n3  geh_t      d_odd       vss        vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, stack of three
Ngeh_n4  geh_s      force_hi    vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ngeh_p1  enb_ehi    ck          vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ closes the TG on clock fall
Ngeh_p2  enb_ehi    force_hi    geh_u      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ stack of two
Ngeh_p3  geh_u      follow      vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static, in parallel
Ngeh_p4  geh_u      d_odd       vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ loop path
Neeh_p   en_ehi     enb_ehi     vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ TG gate and keeper
Neeh_n   en_ehi     enb_ehi     vss        vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ TG gate and keeper

Ngel_n1  enb_elo    ck          gel_s      vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ clock next to output
Ngel_n2  gel_s      follow      gel_t      vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ stack of three
Ngel_n3  gel_t      ob_o        vss        vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, stack of three
Ngel_n4  gel_s      force_lo    vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ngel_p1  enb_elo    ck          vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ closes the TG on clock fall
Ngel_p2  enb_elo    force_lo    gel_u      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ stack of two
Ngel_p3  gel_u      follow      vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static, in parallel
Ngel_p4  gel_u      ob_o        vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ loop path
Neel_p   en_elo     enb_elo     vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ TG gate and keeper
Neel_n   en_elo     enb_elo     vss        vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ TG gate and keeper

* ------------------------------------------------------------------------------
* Even mux latch
* ------------------------------------------------------------------------------
Nteh_n   x_e        en_ehi      even_hi    vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, slicer drives
Nteh_p   x_e        enb_ehi     even_hi    vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, slicer drives
Ntel_n   x_e        en_elo      even_lo    vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, slicer drives
Ntel_p   x_e        enb_elo     even_lo    vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, slicer drives
Nxe_p    xb_e       x_e         vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nxe_n    xb_e       x_e         vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nke_p1   ke_u1      xb_e        vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, weak
Nke_p2   ke_u2      en_ehi      ke_u1      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, off with either TG
Nke_p3   x_e        en_elo      ke_u2      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, off with either TG
Nke_n3   x_e        enb_elo     ke_d2      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, off with either TG
Nke_n2   ke_d2      enb_ehi     ke_d1      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, off with either TG
Nke_n1   ke_d1      xb_e        vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, weak
Noea_p   ob_e       x_e         vdd        vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, lo enables
Noea_n   ob_e       x_e         vss        vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, lo enables
Noeb_p   d_even     ob_e        vdd        vdd pmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ hi enables, deser, wire
Noeb_n   d_even     ob_e        vss        vss nmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ hi enables, deser, wire

* ------------------------------------------------------------------------------
* Odd enables
* ------------------------------------------------------------------------------
Ngoh_n1  enb_ohi    ckb         goh_s      vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ clock next to output
Ngoh_n2  goh_s      follow      goh_t      vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ stack of three
Ngoh_n3  goh_t      d_even      vss        vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, stack of three
Ngoh_n4  goh_s      force_hi    vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ngoh_p1  enb_ohi    ckb         vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ closes the TG on clock fall
Ngoh_p2  enb_ohi    force_hi    goh_u      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ stack of two
Ngoh_p3  goh_u      follow      vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static, in parallel
Ngoh_p4  goh_u      d_even      vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ loop path
Neoh_p   en_ohi     enb_ohi     vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ TG gate and keeper
Neoh_n   en_ohi     enb_ohi     vss        vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ TG gate and keeper

Ngol_n1  enb_olo    ckb         gol_s      vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ clock next to output
Ngol_n2  gol_s      follow      gol_t      vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ stack of three
Ngol_n3  gol_t      ob_e        vss        vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, stack of three
Ngol_n4  gol_s      force_lo    vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ static
Ngol_p1  enb_olo    ckb         vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ closes the TG on clock fall
Ngol_p2  enb_olo    force_lo    gol_u      vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ stack of two
Ngol_p3  gol_u      follow      vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ static, in parallel
Ngol_p4  gol_u      ob_e        vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ loop path
Neol_p   en_olo     enb_olo     vdd        vdd pmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ TG gate and keeper
Neol_n   en_olo     enb_olo     vss        vss nmos_lvt l=20n nfin=2 asej={2*fin_a} adej={2*fin_a} psej={2*fin_p} pdej={2*fin_p}  $ TG gate and keeper

* ------------------------------------------------------------------------------
* Odd mux latch
* ------------------------------------------------------------------------------
Ntoh_n   x_o        en_ohi      odd_hi     vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, slicer drives
Ntoh_p   x_o        enb_ohi     odd_hi     vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, slicer drives
Ntol_n   x_o        en_olo      odd_lo     vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, slicer drives
Ntol_p   x_o        enb_olo     odd_lo     vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, slicer drives
Nxo_p    xb_o       x_o         vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nxo_n    xb_o       x_o         vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper feedback only
Nko_p1   ko_u1      xb_o        vdd        vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, weak
Nko_p2   ko_u2      en_ohi      ko_u1      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, off with either TG
Nko_p3   x_o        en_olo      ko_u2      vdd pmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, off with either TG
Nko_n3   x_o        enb_olo     ko_d2      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, off with either TG
Nko_n2   ko_d2      enb_ohi     ko_d1      vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, off with either TG
Nko_n1   ko_d1      xb_o        vss        vss nmos_lvt l=20n nfin=1 asej={1*fin_a} adej={1*fin_a} psej={1*fin_p} pdej={1*fin_p}  $ keeper, weak
Nooa_p   ob_o       x_o         vdd        vdd pmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, lo enables
Nooa_n   ob_o       x_o         vss        vss nmos_lvt l=20n nfin=3 asej={3*fin_a} adej={3*fin_a} psej={3*fin_p} pdej={3*fin_p}  $ loop path, lo enables
Noob_p   d_odd      ob_o        vdd        vdd pmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ hi enables, deser, wire
Noob_n   d_odd      ob_o        vss        vss nmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}  $ hi enables, deser, wire

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw1      sfb        vss {cw_local}
Cw2      slb        vss {cw_local}
Cw3      follow_b   vss {cw_local}
Cw4      follow     vss {cw_local}
Cw5      hi_ok      vss {cw_local}
Cw6      lo_ok      vss {cw_local}
Cw7      force_hi   vss {cw_local}
Cw8      force_lo   vss {cw_local}
Cw9      enb_ehi    vss {cw_local}
Cw10     en_ehi     vss {cw_local}
Cw11     enb_elo    vss {cw_local}
Cw12     en_elo     vss {cw_local}
Cw13     x_e        vss {cw_local}
Cw14     xb_e       vss {cw_local}
Cw15     ob_e       vss {cw_local}
Cw16     d_even     vss {cw_local}
Cw17     enb_ohi    vss {cw_local}
Cw18     en_ohi     vss {cw_local}
Cw19     enb_olo    vss {cw_local}
Cw20     en_olo     vss {cw_local}
Cw21     x_o        vss {cw_local}
Cw22     xb_o       vss {cw_local}
Cw23     ob_o       vss {cw_local}
Cw24     d_odd      vss {cw_local}

.ends dfe_mux
