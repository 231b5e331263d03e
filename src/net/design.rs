use crate::error::Result;
use crate::kit::cells::{CellPins, CellTable, Tie};

pub const MODULE: &str = "bench";
pub const VICTIM: &str = "victim";
pub const AGGRESSOR: &str = "aggressor";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

impl Direction {
    // SPEF *CONN and *PORTS letter
    pub fn letter(self) -> char {
        match self {
            Direction::Input => 'I',
            Direction::Output => 'O',
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub instance: String,
    pub pin: String,
    pub cell: String,
    pub direction: Direction,
}

/// One end of a net: a port of the module or a pin of an instance.
#[derive(Debug, Clone, PartialEq)]
pub enum Terminal {
    Port(Port),
    Pin(Pin),
}

impl Terminal {
    /// Name as SPEF writes it, an instance pin joined by the delimiter.
    pub fn spef_name(&self, delimiter: char) -> String {
        match self {
            Terminal::Port(port) => port.name.clone(),
            Terminal::Pin(pin) => format!("{}{delimiter}{}", pin.instance, pin.pin),
        }
    }

    pub fn direction(&self) -> Direction {
        match self {
            Terminal::Port(port) => port.direction,
            Terminal::Pin(pin) => pin.direction,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub driver: Terminal,
    pub loads: Vec<Terminal>,
}

impl Net {
    pub fn terminals(&self) -> impl Iterator<Item = &Terminal> {
        std::iter::once(&self.driver).chain(&self.loads)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub connections: Vec<(String, String)>, // pin, net
}

#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub module: String,
    pub victim_cell: String,
    pub aggressor_cell: String,
    pub ports: Vec<Port>,
    pub instances: Vec<Instance>,
    pub nets: Vec<Net>,
}

fn side_port(tie: Tie) -> &'static str {
    match tie {
        Tie::High => "side_high",
        Tie::Low => "side_low",
    }
}

impl Design {
    /// Victim and aggressor lines, each between a driver and a receiver of its own cell.
    pub fn bench(victim_cell: &str, aggressor_cell: &str, cells: &CellTable) -> Result<Design> {
        let pins_of = |cell: &str| -> Result<&CellPins> {
            match cells.cell.get(cell) {
                Some(pins) => Ok(pins),
                None => crate::fail!(
                    "cell {cell} is not in benches/cells.toml; its cells: {}",
                    cells.cell.keys().cloned().collect::<Vec<_>>().join(" ")
                ),
            }
        };
        let placed = [
            ("vd", victim_cell, pins_of(victim_cell)?, "vin", VICTIM),
            ("ad", aggressor_cell, pins_of(aggressor_cell)?, "ain", AGGRESSOR),
            ("vr", victim_cell, pins_of(victim_cell)?, VICTIM, "vout"),
            ("ar", aggressor_cell, pins_of(aggressor_cell)?, AGGRESSOR, "aout"),
        ];

        // INSTANCES
        let mut instances = Vec::new();
        for (name, cell, pins, input, output) in &placed {
            let mut connections = vec![(pins.input.clone(), input.to_string())];
            connections.extend(pins.side.iter().map(|(pin, tie)| (pin.clone(), side_port(*tie).to_string())));
            connections.push((pins.output.clone(), output.to_string()));
            instances.push(Instance { name: name.to_string(), cell: cell.to_string(), connections });
        }

        // PORTS
        let used = |port: &str| instances.iter().any(|instance| instance.connections.iter().any(|(_, net)| net == port));
        let mut inputs = vec!["vin", "ain"];
        inputs.extend([Tie::High, Tie::Low].map(side_port).into_iter().filter(|port| used(port)));
        let mut ports: Vec<Port> =
            inputs.into_iter().map(|name| Port { name: name.into(), direction: Direction::Input }).collect();
        ports.extend(["vout", "aout"].map(|name| Port { name: name.into(), direction: Direction::Output }));

        // NETS
        let pin = |instance: &Instance, pin: &str, direction| {
            Terminal::Pin(Pin { instance: instance.name.clone(), pin: pin.into(), cell: instance.cell.clone(), direction })
        };
        let mut nets = Vec::new();
        let mut names = vec![VICTIM, AGGRESSOR];
        names.extend(ports.iter().map(|port| port.name.as_str()));
        for name in names {
            let mut driver = ports
                .iter()
                .find(|port| port.name == name && port.direction == Direction::Input)
                .map(|port| Terminal::Port(port.clone()));
            let mut loads = Vec::new();
            for (instance, (_, _, pins, _, _)) in instances.iter().zip(&placed) {
                for (pin_name, net) in &instance.connections {
                    if net != name {
                        continue;
                    }
                    if pin_name == &pins.output {
                        driver = Some(pin(instance, pin_name, Direction::Output));
                    } else {
                        loads.push(pin(instance, pin_name, Direction::Input));
                    }
                }
            }
            loads.extend(
                ports
                    .iter()
                    .filter(|port| port.name == name && port.direction == Direction::Output)
                    .map(|port| Terminal::Port(port.clone())),
            );
            let Some(driver) = driver else {
                crate::fail!("bench net {name} has no driver");
            };
            nets.push(Net { name: name.into(), driver, loads });
        }

        Ok(Design {
            module: MODULE.into(),
            victim_cell: victim_cell.into(),
            aggressor_cell: aggressor_cell.into(),
            ports,
            instances,
            nets,
        })
    }

    pub fn net(&self, name: &str) -> Result<&Net> {
        match self.nets.iter().find(|net| net.name == name) {
            Some(net) => Ok(net),
            None => crate::fail!("the bench design has no net {name}"),
        }
    }

    pub fn verilog(&self) -> String {
        let names: Vec<&str> = self.ports.iter().map(|port| port.name.as_str()).collect();
        let mut text = vec![
            format!("// Generated by udcap: crosstalk bench of {} and {}.", self.victim_cell, self.aggressor_cell),
            format!("module {} ({});", self.module, names.join(", ")),
        ];

        // PORTS AND WIRES
        for port in &self.ports {
            let word = match port.direction {
                Direction::Input => "input",
                Direction::Output => "output",
            };
            text.push(format!("  {word} {};", port.name));
        }
        for net in self.nets.iter().filter(|net| !names.contains(&net.name.as_str())) {
            text.push(format!("  wire {};", net.name));
        }
        text.push(String::new());

        // CELLS
        for instance in &self.instances {
            let pins: Vec<String> = instance.connections.iter().map(|(pin, net)| format!(".{pin}({net})")).collect();
            text.push(format!("  {} {} ({});", instance.cell, instance.name, pins.join(", ")));
        }
        text.push("endmodule".into());
        text.join("\n") + "\n"
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cells;

    fn design(victim: &str, aggressor: &str) -> Result<Design> {
        Design::bench(victim, aggressor, &cells::load().unwrap())
    }

    fn pins(terminals: &[&Terminal]) -> Vec<String> {
        terminals.iter().map(|terminal| terminal.spef_name(':')).collect()
    }

    #[test]
    fn every_net_has_one_driver_and_the_lines_join_driver_and_receiver() {
        let design = design("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8").unwrap();
        let names: Vec<&str> = design.nets.iter().map(|net| net.name.as_str()).collect();
        assert_eq!(names, ["victim", "aggressor", "vin", "ain", "vout", "aout"]);
        for net in &design.nets {
            let drivers = net.terminals().filter(|terminal| match terminal {
                Terminal::Port(port) => port.direction == Direction::Input,
                Terminal::Pin(pin) => pin.direction == Direction::Output,
            });
            assert_eq!(drivers.count(), 1, "{net:?}");
            assert!(!net.loads.is_empty(), "{net:?}");
        }
        let victim = design.net(VICTIM).unwrap();
        assert_eq!(pins(&victim.terminals().collect::<Vec<_>>()), ["vd:Y", "vr:A"]);
        let aggressor = design.net(AGGRESSOR).unwrap();
        assert_eq!(pins(&aggressor.terminals().collect::<Vec<_>>()), ["ad:X", "ar:A"]);
        let vin = design.net("vin").unwrap();
        assert_eq!(pins(&vin.terminals().collect::<Vec<_>>()), ["vin", "vd:A"]);
        let aout = design.net("aout").unwrap();
        assert_eq!(pins(&aout.terminals().collect::<Vec<_>>()), ["ar:X", "aout"]);
        assert!(design.net("side_high").is_err());
    }

    #[test]
    fn a21oi_victim_gets_its_side_nets() {
        let design = design("sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_8").unwrap();
        let ports: Vec<(&str, Direction)> = design.ports.iter().map(|port| (port.name.as_str(), port.direction)).collect();
        assert_eq!(
            ports,
            [
                ("vin", Direction::Input),
                ("ain", Direction::Input),
                ("side_high", Direction::Input),
                ("side_low", Direction::Input),
                ("vout", Direction::Output),
                ("aout", Direction::Output)
            ]
        );
        let high = design.net("side_high").unwrap();
        assert_eq!(pins(&high.terminals().collect::<Vec<_>>()), ["side_high", "vd:A2", "vr:A2"]);
        let low = design.net("side_low").unwrap();
        assert_eq!(pins(&low.terminals().collect::<Vec<_>>()), ["side_low", "vd:B1", "vr:B1"]);
        let victim = design.net(VICTIM).unwrap();
        assert_eq!(pins(&victim.terminals().collect::<Vec<_>>()), ["vd:Y", "vr:A1"]);
        let verilog = design.verilog();
        assert!(
            verilog.contains("  sky130_fd_sc_hd__a21oi_1 vd (.A1(vin), .A2(side_high), .B1(side_low), .Y(victim));\n"),
            "{verilog}"
        );
    }

    #[test]
    fn an_unknown_cell_fails() {
        for (victim, aggressor) in [("sky130_fd_sc_hd__inv_3", "sky130_fd_sc_hd__buf_8"), ("sky130_fd_sc_hd__inv_2", "nokit_buf")]
        {
            let error = design(victim, aggressor).unwrap_err();
            assert!(error.0.contains("is not in benches/cells.toml"), "{error}");
        }
    }

    #[test]
    fn verilog_is_the_bench_module() {
        let verilog = design("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8").unwrap().verilog();
        let expected = "\
// Generated by udcap: crosstalk bench of sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__buf_8.
module bench (vin, ain, vout, aout);
  input vin;
  input ain;
  output vout;
  output aout;
  wire victim;
  wire aggressor;

  sky130_fd_sc_hd__inv_2 vd (.A(vin), .Y(victim));
  sky130_fd_sc_hd__buf_8 ad (.A(ain), .X(aggressor));
  sky130_fd_sc_hd__inv_2 vr (.A(victim), .Y(vout));
  sky130_fd_sc_hd__buf_8 ar (.A(aggressor), .X(aout));
endmodule
";
        assert_eq!(verilog, expected);
    }
}
