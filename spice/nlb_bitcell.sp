* nlb_bitcell: 8T bit cell with decoupled read stack

.subckt nlb_bitcell WWL WBL WBLB RWL RBL SL VPWR VSS

* latch
XMPU_q  q  qb VPWR VPWR sg13_lv_pmos w=0.15u l=0.3u  $ long L cuts pMOS leakage, weak pull-up also eases the write
XMPU_qb qb q  VPWR VPWR sg13_lv_pmos w=0.15u l=0.3u  $ long L cuts pMOS leakage, weak pull-up also eases the write
XMPD_q  q  qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the read port never loads the latch
XMPD_qb qb q  VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the read port never loads the latch

* write pass gates
XMPG_q  WBL  WWL q  VSS sg13_lv_nmos w=0.2u l=0.13u $ about 3x the pull-up current so the write wins at sf
XMPG_qb WBLB WWL qb VSS sg13_lv_nmos w=0.2u l=0.13u $ about 3x the pull-up current so the write wins at sf

* read stack
XMRD rs  q   SL  VSS sg13_lv_nmos w=0.3u l=0.13u $ read current about 40 uA at ss with the access device in series
XMRA RBL RWL rs  VSS sg13_lv_nmos w=0.3u l=0.13u $ same width as XMRD, keeps the RBL junction load small

.ends nlb_bitcell
