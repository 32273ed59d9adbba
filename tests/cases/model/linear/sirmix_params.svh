`define SIRMIX_A1 4.0 // if_stage
`define SIRMIX_A3 0.0 // if_stage
`define SIRMIX_ZIN 1900 // if_stage
`define SIRMIX_K_USB 0.93 // quad with if_stage
`define SIRMIX_K_LSB 0.95 // quad with if_stage
`define SIRMIX_C3 0.0 // out_pair
`define SIRMIX_H_USB 1.7 // out_pair with tank
`define SIRMIX_H_LSB 1.6 // out_pair with tank
`define SIRMIX_H_LO 1.65 // out_pair with tank
`define SIRMIX_VOS_MV 0.2 // if_stage with trim_dac
`define SIRMIX_LSB_MV 0.32 // if_stage with trim_dac
`define SIRMIX_RESIDUAL_V 1e-4 // core with tank
