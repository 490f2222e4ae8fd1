// block: the P&R test block of the landing check. Every row cell of the library at least once, with real
// connectivity. A test input of the project (no tool writes it); structural only (instances of
// library cells, one wire per pin:
// a ternary net is one wire carrying T = VSS, 0 = VMID, +1 = VDD).
//
// Binary nets are driven by binary cells, ternary nets by ternary cells (sti, sti_subrail,
// tclamp0), tiemid, the transmission gate passing a ternary level, or the ternary input t_in.
// NTI and PTI decode ternary nets into binary ones; the sub-rail inputs (lo_in, lo_inb: VSS..VMID,
// hi_in: VMID..VDD) come from outside and are shifted to full swing. Tie cells feed the constant inputs; the isolation
// clamp sits on the binary output that leaves the block (y_iso).
//
// Taps (tap_vdd, tap_vss, tap_vmid) are placed by the flow's tap policy, and gaps are filled by
// the flow; fill_1/2/4 and decap are also instantiated here so that each appears at least once.
// Supplies VDD, VSS and VMID are connected by the flow (global connections, LEF USE POWER/GROUND).
module block (a, b, sel, iso, clk, t_in, lo_in, lo_inb, hi_in,
              y_drv, y_buf, y_nor, y_iso, t_out, t_iso, q, y_lo, y_hi, y_dcvs);
  input  a, b, sel, iso, clk;
  input  t_in;                        // ternary
  input  lo_in, lo_inb;               // sub-rail binary, VSS..VMID (lo_inb = not lo_in)
  input  hi_in;                       // sub-rail binary, VMID..VDD
  output y_drv, y_buf, y_nor, y_iso, q, y_lo, y_hi, y_dcvs;
  output t_out, t_iso;                // ternary

  // binary nets
  wire n1, n2, n3, n4, n5, n6, n7, n8, seln, hi, lo, hi2, lo2;
  // ternary nets
  wire t_mid, t_sel, t1, t2;
  // binary nets of the ternary part
  wire b_n, b_p, b_np;

  // ---- ties ----------------------------------------------------------------------------------
  tiehi    u_tiehi  (.Y(hi));
  tielo    u_tielo  (.Y(lo));
  tiehi    u_tiehi2 (.Y(hi2));
  tielo    u_tielo2 (.Y(lo2));
  tiemid   u_tiemid (.Y(t_mid));           // ternary 0 source

  // ---- drive chain: a -> x1 -> buf x4 -> x4 -> x8 -> x16 -------------------------------------
  inv_x1   u_inv1   (.A(a),  .Y(n1));
  buf_x4   u_buf4   (.A(n1), .Y(n2));
  inv_x4   u_inv4   (.A(n2), .Y(n3));
  inv_x8   u_inv8   (.A(n3), .Y(n4));
  inv_x16  u_inv16  (.A(n4), .Y(y_drv));

  // ---- addressing -----------------------------------------------------------------------------
  nand2_x1 u_nand   (.A(a),  .B(b),   .Y(n5));
  nor2_x1  u_nor    (.A(n5), .B(lo),  .Y(n6));     // tie-low on the spare input
  nand2_x1 u_nand2  (.A(n6), .B(hi),  .Y(n7));     // tie-high on the spare input
  nor2_x1  u_nor2   (.A(n1), .B(lo2), .Y(y_nor));
  buf_x8   u_buf8   (.A(n5), .Y(y_buf));

  // ---- isolation of the binary output (clamp low while iso = 1) -------------------------------
  nand2_x1 u_nand3  (.A(n7), .B(hi2), .Y(n8));
  iso_clamplo u_iso (.A(n8), .EN(iso), .Y(y_iso));

  // ---- ternary path: tie-mid through the transmission gate ----------------------------------
  inv_x1   u_seln   (.A(sel), .Y(seln));
  tgate    u_tg     (.A(t_mid), .EN(sel), .ENB(seln), .Y(t_sel));
  tgate    u_tg_out (.A(t_sel), .EN(sel), .ENB(seln), .Y(t_out));

  // ---- ternary inverters, decoders and the ternary isolation --------------------------------
  sti         u_sti   (.A(t_in), .Y(t1));            // 20T baseline
  sti_subrail u_stis  (.A(t1),   .Y(t2));            // sub-rail zero-crowbar
  tclamp0     u_tcl   (.A(t2),   .EN(iso), .Y(t_iso)); // held at 0 (VMID) while iso = 1
  nti         u_nti   (.A(t1),   .Y(b_n));           // +1 iff t1 = T (binary levels)
  pti         u_pti   (.A(t2),   .Y(b_p));           // T iff t2 = +1 (binary levels)
  nand2_x1    u_nand4 (.A(b_n),  .B(b_p), .Y(b_np));

  // ---- a registered output ----------------------------------------------------------------
  dff_x1      u_dff   (.D(b_np), .CLK(clk), .Q(q));

  // ---- level shifters from the sub-rail inputs ----------------------------------------------
  ls_lo2full  u_lslo  (.A(lo_in), .Y(y_lo));
  ls_hi2full  u_lshi  (.A(hi_in), .Y(y_hi));
  ls_dcvs     u_lsdc  (.A(lo_in), .B(lo_inb), .Y(y_dcvs));

  // ---- physical-only cells (no signal pins) --------------------------------------------------
  decap    u_decap0 ();
  decap    u_decap1 ();
  fill_1   u_fill1  ();
  fill_2   u_fill2  ();
  fill_4   u_fill4  ();
endmodule
