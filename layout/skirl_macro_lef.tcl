gds readonly true
gds read skirl_macro.gds
load skirl_macro
select top cell
port makeall
lef write skirl_macro.lef -hide
quit -noprompt
