* undecodable, a comment byte that is not UTF-8: ÿ
.subckt undecodable A
.ends undecodable
