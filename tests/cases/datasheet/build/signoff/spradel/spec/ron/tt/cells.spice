* The cells of bench ron
* tgate_wide
