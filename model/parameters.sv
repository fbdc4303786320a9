// ---------------------------------------------------------------------------
// parameters.sv   Run-time model parameters from a file
// ---------------------------------------------------------------------------
package parameters;

  function automatic bit space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic bit blank(input string line);
    for (int i = 0; i < line.len(); i++)
      if (!space(line[i])) return 0;
    return 1;
  endfunction

  function automatic bit comment(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return 1;
      if (!space(line[i])) return 0;
    end
    return 0;
  endfunction

  // Every call reads the whole file, so a garbled line anywhere ends the
  // run even when the name asked for lies above it.
  function automatic real value(input string name);
    string file, line, key, rest;
    real   number;
    int    handle, fields, found;

    if (!$value$plusargs("params=%s", file))
      $fatal(1, "no parameter file: give +params=FILE");
    handle = $fopen(file, "r");
    if (handle == 0)
      $fatal(1, "parameter file %s cannot be opened", file);

    found = 0;
    while ($fgets(line, handle)) begin
      if (blank(line) || comment(line)) continue;
      fields = $sscanf(line, "%s = %f %s", key, number, rest);
      if (fields != 2)
        $fatal(1, "parameter file %s: garbled line: %s", file, line);
      if (key == name) begin
        if (found) $fatal(1, "parameter file %s: %s given twice", file, name);
        found = 1;
        value = number;
      end
    end
    $fclose(handle);

    if (!found)
      $fatal(1, "parameter file %s holds no %s", file, name);
  endfunction

  // bench settings given as +NAME=NUMBER
  function automatic real argument(input string name);
    string text;
    real   number;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "no +%s given", name);
    if ($sscanf(text, "%f", number) != 1)
      $fatal(1, "+%s=%s is no number", name, text);
    return number;
  endfunction

endpackage
