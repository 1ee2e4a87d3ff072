/* a comment before the library,
   on two lines */
library (edges) {
  comment : "a \"quoted\" word, a backslash \\ and a break \
inside" ;
  empty : "" ;
  spaced : a * b + -1 ;
  tight : a*b+-1 ;
  signed : -0.5 ;
  plus : +1e-3 ;
  dashed : a-b ; // a dash inside a name
  define (x, y, z) ;
  values ("1, 2", \
          "3, 4") ;
  cell (c) { area : 1 ; }
  cell () { }
}
/* a comment at the end of the file */
