// the reading with the LO tuned near the TX tone: x = i_p - i_m, so x / 2 circulates in the LNTA's
// loads; a 25% passive mixer passes sqrt(2)/pi of it into the I path, and the TIA turns that into
// z_tia at the offset. Beyond the TIA's output range the reading means nothing and clip is set.
module baseband (
  input  real x_re, x_im, mixer_gain, z_tia, v_range,
  output real reading,
  output logic clip
);
  always @* begin
    reading = z_tia * mixer_gain * $sqrt(x_re * x_re + x_im * x_im) / 2.0;
    clip = reading > v_range;
  end
endmodule
