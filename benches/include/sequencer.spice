* vref_seq for simulation: the Verilator build of rtl/vref_seq.sv through d_cosim, its 100 MHz clock
* and kit buffers on dvdd for its outputs

.subckt vref_seq dvdd vss rst_n enable fast_mode trim_in0 trim_in1 trim_in2 trim_in3 bias_ok
+ en fast trim0 trim1 trim2 trim3 p1 p1e p1y p2 hold i8 i1 valid

* bench clock
* A digital oscillator, so the clock itself forces no analog time points.
aclk vss clk clock100
.model clock100 d_osc cntl_array=[0 1] freq_array=[100meg 100meg] duty_cycle=0.5
+ rise_delay=1p fall_delay=1p

* pins into the digital domain, switching at half of dvdd
ain [rst_n enable fast_mode trim_in3 trim_in2 trim_in1 trim_in0 bias_ok]
+ [d_rst_n d_enable d_fast_mode d_trim3 d_trim2 d_trim1 d_trim0 d_bias_ok] pins_in
.model pins_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

* sequencer, one input and one output vector, most significant bit first
* The output delay must exceed the deck's longest time step (tran tmax 9 ns). Otherwise d_cosim
* cuts back a step that the model has already run past. 9.5 ns moves every output by the same
* amount, stays within one clock, and lets the decks step 9 ns in the long quiet stretches of
* slow mode, where 2 ns steps cost three times the time points.
aseq [clk d_rst_n d_enable d_fast_mode d_trim3 d_trim2 d_trim1 d_trim0 d_bias_ok]
+ [d_en d_fast d_trim_q3 d_trim_q2 d_trim_q1 d_trim_q0 d_p1 d_p1e d_p1y d_p2 d_hold d_i8 d_i1 d_valid]
+ vref_seq_image
.model vref_seq_image d_cosim simulation="$ROOT/build/rtl/vref_seq_pins.so" delay=9.5n

* back to levels, then through kit buffers on dvdd for real edges and drive
aout [d_en d_fast d_trim_q3 d_trim_q2 d_trim_q1 d_trim_q0 d_p1 d_p1e d_p1y d_p2 d_hold d_i8 d_i1 d_valid]
+ [a_en a_fast a_trim3 a_trim2 a_trim1 a_trim0 a_p1 a_p1e a_p1y a_p2 a_hold a_i8 a_i1 a_valid] levels
.model levels dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.1n t_fall=0.1n

XBEN en a_en dvdd vss sg13g2_buf_1
XBFAST fast a_fast dvdd vss sg13g2_buf_1
XBT3 trim3 a_trim3 dvdd vss sg13g2_buf_1
XBT2 trim2 a_trim2 dvdd vss sg13g2_buf_1
XBT1 trim1 a_trim1 dvdd vss sg13g2_buf_1
XBT0 trim0 a_trim0 dvdd vss sg13g2_buf_1
XBP1 p1 a_p1 dvdd vss sg13g2_buf_1
XBP1E p1e a_p1e dvdd vss sg13g2_buf_1
XBP1Y p1y a_p1y dvdd vss sg13g2_buf_1
XBP2 p2 a_p2 dvdd vss sg13g2_buf_1
XBHOLD hold a_hold dvdd vss sg13g2_buf_1
XBI8 i8 a_i8 dvdd vss sg13g2_buf_1
XBI1 i1 a_i1 dvdd vss sg13g2_buf_1
XBVALID valid a_valid dvdd vss sg13g2_buf_1
.ends vref_seq
