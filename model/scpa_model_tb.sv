// SCPA model table
`timescale 1ns / 1ps

module scpa_model_tb;

  scpa_model model ();

  string parameters, codes, table_path, weights_path;
  int codes_handle, table_handle, weights_handle, count, code, written;

  task automatic write_row(input int code);
    model.transmit(code);
    if (model.amplitude > 0.0)
      $fdisplay(table_handle, "%0d,%.9e,%.6f,%.6f", code, model.amplitude, model.power_dbm, model.phase_deg);
    else
      $fdisplay(table_handle, "%0d,%.9e,-inf,0.0", code, model.amplitude);
    written++;
  endtask

  initial begin
    // read the arguments
    if (!$value$plusargs("parameters=%s", parameters)) parameters = "";
    if (!$value$plusargs("codes=%s", codes)) $fatal(1, "scpa_model_tb: give +codes=all or +codes=FILE");
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "scpa_model_tb: give +table=FILE");
    if (parameters != "") begin
      $display("scpa_model_tb: parameters from %s", parameters);
      model.load_parameters(parameters);
    end else begin
      $display("scpa_model_tb: typical parameters");
    end

    // write the test-pin weights that the parameters give, when asked
    if ($value$plusargs("weights=%s", weights_path)) begin
      weights_handle = $fopen(weights_path, "w");
      if (weights_handle == 0) $fatal(1, "scpa_model_tb: cannot write %s", weights_path);
      $fdisplay(weights_handle, "side,weight,volts");
      for (int h = 0; h < 2; h++) begin
        for (int k = 1; k <= model.SEGMENTS; k++)
          $fdisplay(weights_handle, "%s,seg%0d,%.9e", h == 0 ? "p" : "n", k, model.segment_step(h, k));
        for (int b = 0; b < model.BITS; b++)
          $fdisplay(weights_handle, "%s,lsb%0d,%.9e", h == 0 ? "p" : "n", b, model.bit_step(h, b));
      end
      $fclose(weights_handle);
      $display("scpa_model_tb: wrote the test-pin weights to %s", weights_path);
    end

    // write the table
    table_handle = $fopen(table_path, "w");
    if (table_handle == 0) $fatal(1, "scpa_model_tb: cannot write %s", table_path);
    $fdisplay(table_handle, "code,amplitude,power_dbm,phase_deg");
    written = 0;
    if (codes == "all") begin
      for (int c = 0; c < 1024; c++) write_row(c);
    end else begin
      codes_handle = $fopen(codes, "r");
      if (codes_handle == 0) $fatal(1, "scpa_model_tb: cannot open code list %s", codes);
      while (!$feof(codes_handle)) begin
        count = $fscanf(codes_handle, "%d\n", code);
        if (count == -1) break;
        if (count != 1) $fatal(1, "scpa_model_tb: %s holds a line that is no code", codes);
        write_row(code);
      end
      $fclose(codes_handle);
    end
    $fclose(table_handle);
    if (written == 0) $fatal(1, "scpa_model_tb: no code to write");
    $display("scpa_model_tb: wrote %0d codes to %s", written, table_path);
    $finish;
  end

endmodule
