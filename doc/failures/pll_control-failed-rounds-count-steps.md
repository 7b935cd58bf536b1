# pll_control: cal_fail after one search whose band never locks

The first bound on failed rounds ended the case never_in_window in cal_fail after a single search (bands 4, 5, 6), where three searches were meant.
The count of searches in a row grew on every band step of a search, since a step and a new search shared the signal that clears the valid flag.
The count now grows only when a search starts from band 4 or a judged reload band steps, and the case checks that exactly three searches come before cal_fail.
