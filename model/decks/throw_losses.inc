* insertion loss and worst isolation with each throw selected in turn, at 2.40, 2.45 and 2.50 GHz
* the including deck sets $level (drive level) and $output (table file)
echo "* throw frequency_hz il_db iso_db" > $output
foreach throw 1 2 3 4
  foreach other 1 2 3 4
    alter vs{$other} dc = 0
    alter vh{$other} dc = $level
  end
  alter vs{$throw} dc = $level
  alter vh{$throw} dc = 0
  sp lin 3 2.40G 2.50G
  let port = $throw + 1
  set port = "$&port"
  foreach point 0 1 2
    let hertz = real(frequency[$point])
    let il = -db(S_{$port}_1[$point])
    let iso = 1000
    foreach other 2 3 4 5
      if $other <> $port
        let loss = -db(S_{$other}_{$port}[$point])
        if loss < iso
          let iso = loss
        end
      end
    end
    echo "$throw $&hertz $&il $&iso" >> $output
  end
end
