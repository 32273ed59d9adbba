`define SIRMIX_A1 3.5 // if_stage
`define SIRMIX_A3 0.0 // if_stage
`define SIRMIX_ZIN 1500 // if_stage
`define SIRMIX_K_USB 0.91 // quad with if_stage
`define SIRMIX_K_LSB 0.96 // quad with if_stage
`define SIRMIX_C3 -0.4 // out_pair
`define SIRMIX_H_USB 1.5 // out_pair with tank
`define SIRMIX_H_LSB 1.4 // out_pair with tank
`define SIRMIX_H_LO 1.45 // out_pair with tank
`define SIRMIX_VOS_MV -0.5 // if_stage with trim_dac
`define SIRMIX_LSB_MV -0.30 // if_stage with trim_dac
`define SIRMIX_RESIDUAL_V 2e-4 // core with tank
