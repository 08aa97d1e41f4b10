Die deck stand-in, held error with a garbled hold
.include ../spice/cdac.sp
Xdac top_p 0 cdac
Rtop top_p 0 1k
.control
op
echo "vcm_error_mv = -0.59"
echo "die_mark_1 = 1.5e-03"
echo "die_mark_2 = -2.5e-03"
echo "die_mark_3 = 3.44e-14"
echo "die_mark_4 = 2.0e-02"
echo "hold_0 = -1.0 0.00038"
echo "hold_1 = -0.6 0.0002144"
echo "hold_2 = -0.2 8.08e-05"
echo "hold_3 = 0.1 -9.95e-06"
echo "hold_4 = 0.4 -0.0001016x"
echo "hold_5 = 0.7 -0.00020225"
echo "hold_6 = 1.0 -0.00032"
.endc
.end
