model_filter: resistance and capacitance of the output filter
* ==============================================================================
* model_filter.sp    output filter R and C for the model
* ==============================================================================
* xdc holds 0.1 V across Rf for its resistance. xac sees 1 V of AC at its
* input and the 5 pF load at VREF, and its -3 dB frequency gives the
* capacitance.

vdc_in   dc_in  0 dc 0.8
vdc_out  dc_out 0 dc 0.7
xdc      dc_in dc_out 0 output_filter

vac_in   ac_in  0 dc 0.8 ac 1
xac      ac_in ac_out 0 output_filter
cload    ac_out 0 5p

.control
set num_threads=1
option reltol=1e-5
op
let rf = 0.1 / abs(i(vdc_out))
echo "filter_r $&rf"
ac dec 100 1k 10meg
meas ac corner when vdb(ac_out) = -3.0103
echo "filter_corner $&corner 5e-12"
.endc
.end
