* gs_core: telescopic core with linear tail and loads, replica pair and tail
.subckt gs_core vdda vss inp inn outp outn ncs_p ncs_n ncg_p ncg_n pcs_p pcs_n pcg_p pcg_n vlg vtg rep

* input pair
XM1 ncs_p inp tail vss sg13_lv_nmos w=80u l=0.3u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u   ; gm/ID near 15 at 0.3 mA, for a V_DSsat near 0.15 V under vpc
XM2 ncs_n inn tail vss sg13_lv_nmos w=80u l=0.3u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u

* linear tail
XM9 tail vtg vss vss sg13_lv_nmos w=80u l=0.3u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u   ; short, so vtg still carries 0.6 mA with 10 mV across it below vdda - 0.15 V

* replica pair and tail at one quarter
XM1R rep inp rtail vss sg13_lv_nmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   ; four of the sixteen fingers of M1
XM2R rep inn rtail vss sg13_lv_nmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XM9R rtail vtg vss vss sg13_lv_nmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u    ; four of the sixteen fingers of M9

* NMOS cascodes
XM3 outn ncg_p ncs_p vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u   ; wide for a low V_DSsat at the bottom of the swing, short for the ncs load
XM4 outp ncg_n ncs_n vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u

* PMOS cascodes
XM5 outn pcg_p pcs_p vdda sg13_lv_pmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u   ; wide for the 0.15 V left at the top of the swing
XM6 outp pcg_n pcs_n vdda sg13_lv_pmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u

* linear loads
XM7 pcs_p vlg vdda vdda sg13_lv_pmos w=48u l=0.3u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u   ; 80 mV at 0.3 mA with vlg near 0.45 V
XM8 pcs_n vlg vdda vdda sg13_lv_pmos w=48u l=0.3u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u

.ends gs_core
