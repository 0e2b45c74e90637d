// Reads the model's parameter file named by +parameters=FILE, and stops the run on any flaw

`timescale 1ns / 1ps

module posvid_parameter_file (
  output real cell_current [65],
  output real cell_voltage [65],
  output real unit_conductance,
  output real load_iout,
  output real load_ioutb,
  output real leak_voltage [10],
  output real leak_current [10],
  output bit  loaded
);

  localparam int CELLS = 65;
  localparam int LEAK_POINTS = 10;
  localparam int SCALARS = 3;

  function automatic bit finite(real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  function automatic int word_count(string line);
    int count = 0;
    bit in_word = 1'b0;
    for (int i = 0; i < line.len(); i++) begin
      bit blank = line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r";
      if (!blank && !in_word)
        count++;
      in_word = !blank;
    end
    return count;
  endfunction

  initial begin
    string file, line, key;
    int fd, number, found, index;
    bit ended;
    bit cell_seen [CELLS];
    bit leak_seen [LEAK_POINTS];
    bit scalar_seen [SCALARS];
    real first, second;

    loaded = 1'b0;
    if (!$value$plusargs("parameters=%s", file))
      $fatal(1, "posvid_parameters: no +parameters=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "posvid_parameters: can't open %s", file);

    number = 0;
    ended = 1'b0;
    while ($fgets(line, fd) > 0) begin
      number++;
      key = "";
      if (word_count(line) == 0 || $sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#")
        continue;
      if (ended)
        $fatal(1, "posvid_parameters: %s line %0d comes after end", file, number);

      if (key == "end") begin
        ended = 1'b1;
      end else if (key == "cell" || key == "leak") begin
        found = $sscanf(line, "%s %d %g %g", key, index, first, second);
        if (found != 4 || word_count(line) != 4 || !finite(first) || !finite(second))
          $fatal(1, "posvid_parameters: %s line %0d is garbled: %s", file, number, line);
        if (index < 0 || index >= (key == "cell" ? CELLS : LEAK_POINTS)
            || (key == "cell" ? cell_seen[index] : leak_seen[index]))
          $fatal(1, "posvid_parameters: %s line %0d names %s %0d out of range or twice", file, number, key, index);
        if (key == "cell") begin
          cell_seen[index] = 1'b1;
          cell_current[index] = first;
          cell_voltage[index] = second;
        end else begin
          leak_seen[index] = 1'b1;
          leak_voltage[index] = first;
          leak_current[index] = second;
        end
      end else begin
        found = $sscanf(line, "%s %g", key, first);
        if (found != 2 || word_count(line) != 2 || !finite(first))
          $fatal(1, "posvid_parameters: %s line %0d is garbled: %s", file, number, line);
        if (key == "unit_conductance")
          index = 0;
        else if (key == "load_iout")
          index = 1;
        else if (key == "load_ioutb")
          index = 2;
        else
          $fatal(1, "posvid_parameters: %s line %0d has the unknown key %s", file, number, key);
        if (scalar_seen[index])
          $fatal(1, "posvid_parameters: %s line %0d gives %s twice", file, number, key);
        scalar_seen[index] = 1'b1;
        case (index)
          0: unit_conductance = first;
          1: load_iout = first;
          default: load_ioutb = first;
        endcase
      end
    end
    $fclose(fd);

    if (!ended)
      $fatal(1, "posvid_parameters: %s has no end line", file);
    for (int q = 0; q < CELLS; q++)
      if (!cell_seen[q])
        $fatal(1, "posvid_parameters: %s lacks cell %0d", file, q);
    for (int k = 0; k < LEAK_POINTS; k++)
      if (!leak_seen[k])
        $fatal(1, "posvid_parameters: %s lacks leak %0d", file, k);
    for (int k = 1; k < LEAK_POINTS; k++)
      if (leak_voltage[k] <= leak_voltage[k - 1])
        $fatal(1, "posvid_parameters: %s gives the leak voltages out of order at leak %0d", file, k);
    foreach (scalar_seen[i])
      if (!scalar_seen[i])
        $fatal(1, "posvid_parameters: %s lacks a scalar (unit_conductance, load_iout, load_ioutb)", file);
    if (load_iout <= 0.0 || load_ioutb <= 0.0)
      $fatal(1, "posvid_parameters: %s gives a load of zero or below", file);
    loaded = 1'b1;
  end

endmodule
