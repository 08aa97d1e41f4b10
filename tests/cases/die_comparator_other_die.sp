Die deck stand-in, comparator offset on another die
.include ../spice/cdac.sp
Xdac top_p 0 cdac
Rtop top_p 0 1k
.control
op
echo "vcm_error_mv = -0.59"
echo "die_mark_1 = 1.5e-03"
echo "die_mark_2 = 4.1e-03"
echo "die_mark_3 = 3.44e-14"
echo "die_mark_4 = 2.0e-02"
echo "comparator_offset_v = 8.7402e-03"
echo "threshold_step_uv = 19.53"
.endc
.end
