// Bench data source: PRBS7, PRBS31, seeded random payload or bits from a file.
`timescale 1ps/1fs

module data_source;
  localparam int PRBS7 = 0;
  localparam int PRBS31 = 1;
  localparam int PAYLOAD = 2;
  localparam int FILE = 3;
  localparam int MAX_FILE_BITS = 65536;

  int kind = PRBS7;
  bit [30:0] state = '1;
  int seed = 1;
  bit file_bits [0:MAX_FILE_BITS-1];
  int file_count = 0;
  int file_position = 0;

  // b[n] = b[n-7] ^ b[n-6] and b[n] = b[n-31] ^ b[n-28], newest bit in state[0]
  function automatic bit next_bit();
    bit value;
    case (kind)
      PRBS7:   value = state[6] ^ state[5];
      PRBS31:  value = state[30] ^ state[27];
      PAYLOAD: value = $random(seed) & 1;
      default: begin
        value = file_bits[file_position];
        file_position = (file_position + 1) % file_count;
      end
    endcase
    state = {state[29:0], value};
    return value;
  endfunction

  task automatic select(input int new_kind);
    if (new_kind < PRBS7 || new_kind > FILE)
      $fatal(1, "model: unknown data source %0d", new_kind);
    if (new_kind == FILE && file_count == 0)
      $fatal(1, "model: the file source has no bits loaded");
    kind = new_kind;
    state = '1;
  endtask

  // A bit file holds 0 and 1 characters, with white space anywhere; it repeats.
  task automatic load(input string path);
    int handle, character;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "model: cannot read the bit file %s", path);
    file_count = 0;
    character = $fgetc(handle);
    while (character != -1) begin
      if (character == "0" || character == "1") begin
        if (file_count == MAX_FILE_BITS)
          $fatal(1, "model: more than %0d bits in %s", MAX_FILE_BITS, path);
        file_bits[file_count] = character == "1";
        file_count++;
      end else if (character != " " && character != "\t" && character != "\n" && character != "\r")
        $fatal(1, "model: %s holds a character other than 0, 1 and white space", path);
      character = $fgetc(handle);
    end
    $fclose(handle);
    if (file_count == 0)
      $fatal(1, "model: %s holds no bits", path);
    file_position = 0;
  endtask
endmodule
