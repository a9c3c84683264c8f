# lulfilt model test parameters without LULFILT_KG_2K
+define+LULFILT_N=1.3
+define+LULFILT_C_BP_200=8.0e-12
+define+LULFILT_C_BP_2K=8.2e-12
+define+LULFILT_C_BP_20K=8.3e-12
+define+LULFILT_C_LP_200=7.8e-12
+define+LULFILT_C_LP_2K=8.1e-12
+define+LULFILT_C_LP_20K=8.2e-12
+define+LULFILT_A_T_200=2.665334e5
+define+LULFILT_A_T_2K=2.665334e4
+define+LULFILT_A_T_20K=2.665334e3
+define+LULFILT_B_T_200=3.998001e5
+define+LULFILT_B_T_2K=3.998001e4
+define+LULFILT_B_T_20K=3.998001e3
+define+LULFILT_KQ_200=0.98
+define+LULFILT_KQ_2K=1.02
+define+LULFILT_KQ_20K=0.97
+define+LULFILT_KG_200=1.03
+define+LULFILT_KG_20K=1.04
+define+LULFILT_K3_T2_200=-1.9e6
+define+LULFILT_K3_T2_2K=-1.9e6
+define+LULFILT_K3_T2_20K=-1.7e6
+define+LULFILT_K3_S_T2_200=-2.0e6
+define+LULFILT_K3_S_T2_2K=-2.0e6
+define+LULFILT_K3_S_T2_20K=-1.8e6
+define+LULFILT_K3_SS_T2_200=1.0e6
+define+LULFILT_K3_SS_T2_2K=1.0e6
+define+LULFILT_K3_SS_T2_20K=0.9e6
+define+LULFILT_K5_T4_200=2.2e12
+define+LULFILT_K5_T4_2K=2.2e12
+define+LULFILT_K5_T4_20K=1.9e12
+define+LULFILT_K5_S_T4_200=-1.0e12
+define+LULFILT_K5_S_T4_2K=-1.0e12
+define+LULFILT_K5_S_T4_20K=-0.9e12
+define+LULFILT_K5_SS_T4_200=0.5e12
+define+LULFILT_K5_SS_T4_2K=0.5e12
+define+LULFILT_K5_SS_T4_20K=0.4e12
+define+LULFILT_VM_T=5.3e-4
+define+LULFILT_DCM_T_200=6.4e-6
+define+LULFILT_DCM_T_2K=5.6e-6
+define+LULFILT_DCM_T_20K=4.9e-6
+define+LULFILT_T_FIT=27
+define+LULFILT_IB_0_200=7.2e-10
+define+LULFILT_IB_0_2K=7.0e-09
+define+LULFILT_IB_0_20K=7.3e-08
+define+LULFILT_IB_70_200=7.2e-10
+define+LULFILT_IB_70_2K=7.7e-09
+define+LULFILT_IB_70_20K=7.0e-08
+define+LULFILT_RHO_0_200=1.0
+define+LULFILT_RHO_0_2K=1.02
+define+LULFILT_RHO_0_20K=0.96
+define+LULFILT_RHO_27_200=1.0
+define+LULFILT_RHO_27_2K=1.0
+define+LULFILT_RHO_27_20K=1.0
+define+LULFILT_RHO_70_200=1.0
+define+LULFILT_RHO_70_2K=0.97
+define+LULFILT_RHO_70_20K=1.03
