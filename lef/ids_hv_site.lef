# Written by layout/write_site.py from rules/idle_spacer_rules.toml.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ids_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.98 ;
END ids_hv

END LIBRARY
