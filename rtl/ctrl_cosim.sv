// Conversion control for d_cosim

// vlnggen sorts ports by width, so everything crosses as one input vector and
// one output vector. Element 0 of each d_cosim port list is the vector's MSB.
// Both vectors cross inverted, because ctrl buffers each bridge with a single
// inverter.
module ctrl_cosim (
  input  logic [5:0]  in_bits_b,
  output logic [39:0] out_bits_b
);

  logic [5:0] in_bits;

  assign in_bits = ~in_bits_b;

  logic       c_smp, c_top, c_en, f_smp, f_top, f_en;
  logic       m_hold, m_est, m_ls, drdy;
  logic [4:0] c_up, c_dn, f_up, f_dn;
  logic [9:0] dout;

  sar_ctrl ctrl (
    .CLK      (in_bits[5]),
    .RST_N    (in_bits[4]),
    .CRDY     (in_bits[3]),
    .COUT     (in_bits[2]),
    .FRDY     (in_bits[1]),
    .FOUT     (in_bits[0]),
    .C_SMP_I  (c_smp),
    .C_TOP_I  (c_top),
    .C_EN     (c_en),
    .C_UP     (c_up),
    .C_DN     (c_dn),
    .F_SMP_I  (f_smp),
    .F_TOP_I  (f_top),
    .F_EN     (f_en),
    .F_UP     (f_up),
    .F_DN     (f_dn),
    .M_HOLD_I (m_hold),
    .M_EST_I  (m_est),
    .M_LS_I   (m_ls),
    .DOUT     (dout),
    .DRDY     (drdy)
  );

  // Same order as the ctrl subcircuit's outputs
  assign out_bits_b = ~{c_smp, c_top, c_en, c_up, c_dn,
                        f_smp, f_top, f_en, f_up, f_dn,
                        m_hold, m_est, m_ls, dout, drdy};

endmodule
