# Runs rules/guardring.drc once per case in one KLayout process, for tests/test_guardring_rules.py
# (a KLayout start takes about 3 s of one core; the deck itself a fraction of that).
#
#   klayout -b -r tests/cases/guardring/run_many.rb -rd deck=DECK -rd cases=FILE -rd out=FILE
#
# Each line of the cases file: NAME<TAB>GDS<TAB>CELL (CELL empty: no -rd cell=). Each case runs
# the deck's text in a fresh DRC engine with $gds and $cell set as `-rd gds=GDS [-rd cell=CELL]`
# sets them (unset: nil), its standard output and error caught. The deck ends every case with
# exit(0) or exit(1); the status of that exit is the case's exit code, and an exception that is
# not an exit is code 1 with 'ERROR: <class>: <message>' in its error text, as KLayout reports a
# script's exception. The out file holds, per case, '@@CASE NAME CODE', the output lines,
# '@@STDERR', the error lines, '@@END'.
require 'stringio'

deck = $deck.to_s
text = File.read(deck)
File.open($out.to_s, 'w') do |out|
  File.readlines($cases.to_s, chomp: true).each do |line|
    next if line.strip.empty?
    name, gds, cell = line.split("\t", -1)
    $gds = gds
    $cell = (cell.nil? || cell.empty?) ? nil : cell
    so, se = $stdout, $stderr
    $stdout, $stderr = StringIO.new, StringIO.new
    code = nil
    begin
      DRC::DRCEngine.new.instance_eval(text, deck)
      code = 0
    rescue SystemExit => e
      code = e.status
    rescue Exception => e
      $stderr.puts "ERROR: #{e.class}: #{e.message}"
      code = 1
    ensure
      got, err = $stdout.string, $stderr.string
      $stdout, $stderr = so, se
    end
    out.puts "@@CASE #{name} #{code}"
    [got, err].each_with_index do |part, k|
      out.write part
      out.puts unless part.empty? || part.end_with?("\n")
      out.puts "@@STDERR" if k == 0
    end
    out.puts "@@END"
  end
end
