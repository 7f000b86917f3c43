package phasor;

  // a phasor packed as {re, im}, two IEEE doubles
  typedef logic [127:0] complex_t;

  function automatic complex_t c(real re, real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  function automatic real re(complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t add(complex_t a, complex_t b);
    return c(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t mul(complex_t a, complex_t b);
    return c(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t div(complex_t a, complex_t b);
    real size;
    size = re(b) * re(b) + im(b) * im(b);
    return c((re(a) * re(b) + im(a) * im(b)) / size, (im(a) * re(b) - re(a) * im(b)) / size);
  endfunction

endpackage
