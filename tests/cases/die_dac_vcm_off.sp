Die deck stand-in, array weights with vcm off its operating point
.include ../spice/cdac.sp
Xdac top_p 0 cdac
Rtop top_p 0 1k
.control
op
echo "vcm_error_mv = 31.0"
echo "die_mark_1 = 1.5e-03"
echo "die_mark_2 = -2.5e-03"
echo "die_mark_3 = 3.44e-14"
echo "die_mark_4 = 2.0e-02"
echo "phase_max = 9.3e-04"
echo "cross_max = 7.7e-04"
echo "ctop_p = 1.0e-12"
echo "ctop_n = 2.0e-12"
echo "weight_p_0 = 0.001"
echo "weight_n_0 = 0.0011"
echo "weight_p_1 = 0.002"
echo "weight_n_1 = 0.0021"
echo "weight_p_2 = 0.004"
echo "weight_n_2 = 0.0041"
echo "weight_p_3 = 0.008"
echo "weight_n_3 = 0.0081"
echo "weight_p_4 = 0.016"
echo "weight_n_4 = 0.0161"
echo "weight_p_5 = 0.032"
echo "weight_n_5 = 0.0321"
echo "weight_p_6 = 0.064"
echo "weight_n_6 = 0.0641"
echo "weight_p_7 = 0.128"
echo "weight_n_7 = 0.1281"
echo "weight_p_8 = 0.256"
echo "weight_n_8 = 0.2561"
.endc
.end
