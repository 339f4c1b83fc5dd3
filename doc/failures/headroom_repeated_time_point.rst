Headroom sample lost to a repeated time point
=============================================

In the first whole run on the extracted core, one of the 60 saturation_yield samples (ss, 85 C, sample 21) gave no figure: ngspice wrote the last time point of the 20 ns transient twice, and the measurements refuse a time axis that does not rise. read_wrdata now drops a row whose scale value the next row repeats, keeping the later one, with a test of a file that ends in such a pair.
