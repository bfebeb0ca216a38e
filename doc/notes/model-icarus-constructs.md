# Model: SystemVerilog that Icarus 13 rejects or gets wrong

The first compile of the model failed in several places, and two of the failures were silent. Each was
rewritten into a form that Icarus 13 (`-g2012`) handles, and the model keeps to those forms.

Silent failures:

- The string escapes `"\r"` and `"\t"` compile as the letters r and t. The parameter reader split
  `corner` into `co` and `ne`. Whitespace is now compared as byte codes (9, 10, 13, 32).
- A method call on an element of a string array (`words[index].atoreal()`) crashes vvp. The element is
  copied into a plain string first.

Rejected at compile time:

- `table`, `sequence` and `force` are keywords. The logic's port `force` is the escaped identifier
  `\force `, and the model's own net is `force_mid`.
- Functions take inputs only, and no subroutine takes an unpacked array. Laws that give two results (a
  frequency and its slope, a filter state and its integral) are tasks with outputs, and the tables
  live in the package.
- An assignment pattern (`'{...}`) into a queue, a `case` on a string (which fails in vvp) and an
  associative array inside a task are not usable. The reader looks names up in a fixed array instead.
- A package must be compiled before any module that imports it, so the package sits in `model/base.sv`,
  and the runner passes it first.
- A `force` from inside an automatic task makes Icarus reject the module output that drives the forced
  `logic` variable, and the forced value may not name an automatic variable. The logic outputs in
  `trock` are wires, and the phase step forces them from module-level variables.
- Every model file carries its own `` `timescale 1ps/1fs ``, because a file compiled before the first
  directive takes Icarus's default of 1 s, and a refresh of `#1000` then waits 1000 s.
