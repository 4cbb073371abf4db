//! Reader of the structural Verilog that Yosys writes with `-noexpr`, one module of ports,
//! wires, `assign` aliases and cell instances with named connections. Anything else is an
//! error, so that a netlist we cannot read is never taken as a smaller one.

use crate::{fail, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct Module {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
    /// `assign left = right;` pairs, one bit each.
    pub assigns: Vec<(Signal, Signal)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    /// The cell type, without the escape of `\$_DFF_P_`.
    pub cell: String,
    pub name: String,
    /// Pin and signal in the order written. An empty `.Q_N()` has no signal.
    pub pins: Vec<(String, Option<Signal>)>,
}

/// One bit, a net such as `q1` or `stage[2]` or a constant.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Signal {
    Net(String),
    Constant(bool),
}

impl Instance {
    pub fn pin(&self, name: &str) -> Option<&Signal> {
        self.pins.iter().find(|(p, _)| p == name).and_then(|(_, s)| s.as_ref())
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Number(String),
    Mark(char),
}

fn tokens(text: &str, file: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() {
            i += 1;
        } else if c == '/' && chars.get(i + 1) == Some(&'/') {
            while i < chars.len() && chars[i] != '\n' {
                i += 1;
            }
        } else if c == '/' && chars.get(i + 1) == Some(&'*') {
            i += 2;
            while i < chars.len() && !(chars[i] == '*' && chars.get(i + 1) == Some(&'/')) {
                if chars[i] == '\n' {
                    line += 1;
                }
                i += 1;
            }
            if i >= chars.len() {
                fail!("{file}:{line}: comment not closed");
            }
            i += 2;
        } else if c == '\\' {
            // an escaped name runs to the next white space
            let start = i + 1;
            i = start;
            while i < chars.len() && !chars[i].is_whitespace() {
                i += 1;
            }
            out.push((Token::Word(chars[start..i].iter().collect()), line));
        } else if c.is_ascii_alphabetic() || c == '_' || c == '$' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_' || chars[i] == '$') {
                i += 1;
            }
            out.push((Token::Word(chars[start..i].iter().collect()), line));
        } else if c.is_ascii_digit() {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '\'') {
                i += 1;
            }
            out.push((Token::Number(chars[start..i].iter().collect()), line));
        } else if "(),.;:[]{}=".contains(c) {
            out.push((Token::Mark(c), line));
            i += 1;
        } else {
            fail!("{file}:{line}: unexpected character {c:?}");
        }
    }
    Ok(out)
}

struct Parser<'a> {
    tokens: Vec<(Token, usize)>,
    at: usize,
    file: &'a str,
}

impl Parser<'_> {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(0, |t| t.1)
    }

    fn next(&mut self) -> Result<Token> {
        match self.tokens.get(self.at) {
            Some((t, _)) => {
                self.at += 1;
                Ok(t.clone())
            }
            None => fail!("{}: the netlist ends inside a statement", self.file),
        }
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|t| &t.0)
    }

    fn mark(&mut self, c: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Mark(m) if m == c => Ok(()),
            other => fail!("{}:{line}: expected {c:?}, found {other:?}", self.file),
        }
    }

    fn word(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Word(w) => Ok(w),
            other => fail!("{}:{line}: expected a name, found {other:?}", self.file),
        }
    }

    fn index(&mut self) -> Result<u32> {
        let line = self.line();
        match self.next()? {
            Token::Number(n) => n.parse().map_err(|_| crate::Error(format!("{}:{line}: bad index {n}", self.file))),
            other => fail!("{}:{line}: expected an index, found {other:?}", self.file),
        }
    }

    /// A declaration's optional `[high:low]` range.
    fn range(&mut self) -> Result<Option<(u32, u32)>> {
        if self.peek() != Some(&Token::Mark('[')) {
            return Ok(None);
        }
        self.mark('[')?;
        let high = self.index()?;
        self.mark(':')?;
        let low = self.index()?;
        self.mark(']')?;
        Ok(Some((high, low)))
    }

    fn signal(&mut self) -> Result<Signal> {
        let line = self.line();
        match self.next()? {
            Token::Number(n) => match n.to_ascii_lowercase().as_str() {
                "1'h0" | "1'b0" => Ok(Signal::Constant(false)),
                "1'h1" | "1'b1" => Ok(Signal::Constant(true)),
                _ => fail!("{}:{line}: constant {n} is not one known bit", self.file),
            },
            Token::Word(w) => {
                if self.peek() == Some(&Token::Mark('[')) {
                    self.mark('[')?;
                    let bit = self.index()?;
                    self.mark(']')?;
                    Ok(Signal::Net(format!("{w}[{bit}]")))
                } else {
                    Ok(Signal::Net(w))
                }
            }
            other => fail!("{}:{line}: expected a one-bit signal, found {other:?}", self.file),
        }
    }
}

/// Reads the one module of a netlist. Buses are declared by range and read bit by bit, and a
/// port bus is an error, since each bench drives its ports one by one.
pub fn parse(text: &str, file: &str) -> Result<Module> {
    let mut p = Parser { tokens: tokens(text, file)?, at: 0, file };
    if p.word()? != "module" {
        fail!("{file}: the netlist does not start with a module");
    }
    let name = p.word()?;
    p.mark('(')?;
    loop {
        p.word()?;
        match p.next()? {
            Token::Mark(',') => {}
            Token::Mark(')') => break,
            other => fail!("{file}:{}: expected ',' or ')' in the port list, found {other:?}", p.line()),
        }
    }
    p.mark(';')?;

    let mut module = Module { name, inputs: Vec::new(), outputs: Vec::new(), instances: Vec::new(), assigns: Vec::new() };
    loop {
        let line = p.line();
        let word = p.word()?;
        match word.as_str() {
            "endmodule" => break,
            "input" | "output" | "wire" => {
                let range = p.range()?;
                let net = p.word()?;
                p.mark(';')?;
                if word != "wire" && range.is_some() {
                    fail!("{file}:{line}: port {net} is a bus");
                }
                match word.as_str() {
                    "input" => module.inputs.push(net),
                    "output" => module.outputs.push(net),
                    _ => {}
                }
            }
            "inout" => fail!("{file}:{line}: inout ports are not read"),
            "assign" => {
                let left = p.signal()?;
                p.mark('=')?;
                let right = p.signal()?;
                p.mark(';')?;
                module.assigns.push((left, right));
            }
            cell => {
                let instance = p.word()?;
                p.mark('(')?;
                let mut pins = Vec::new();
                if p.peek() != Some(&Token::Mark(')')) {
                    loop {
                        p.mark('.')?;
                        let pin = p.word()?;
                        p.mark('(')?;
                        let signal = if p.peek() == Some(&Token::Mark(')')) { None } else { Some(p.signal()?) };
                        p.mark(')')?;
                        pins.push((pin, signal));
                        match p.next()? {
                            Token::Mark(',') => {}
                            Token::Mark(')') => break,
                            other => fail!("{file}:{}: expected ',' or ')' after pin, found {other:?}", p.line()),
                        }
                    }
                } else {
                    p.mark(')')?;
                }
                p.mark(';')?;
                module.instances.push(Instance { cell: cell.to_string(), name: instance, pins });
            }
        }
    }
    if p.at != p.tokens.len() {
        fail!("{file}:{}: text after endmodule", p.line());
    }
    Ok(module)
}

#[cfg(test)]
mod tests {
    use super::*;

    const MAPPED: &str = "/* Generated by Yosys */\n\
        module shift(clk, d, q1, q);\n  input clk;\n  wire clk;\n  input d;\n  output q1;\n  output q;\n  wire [2:0] stage;\n\
        \\$_DLATCH_PN0_  q_reg /* _0_ */ (\n    .D(stage[2]),\n    .E(clk),\n    .Q(q),\n    .R(1'h1)\n  );\n\
        sg13g2_dfrbp_1 _4_ (\n    .CLK(clk),\n    .D(d),\n    .Q(q1),\n    .Q_N(),\n    .RESET_B(1'h1)\n  );\n\
        assign stage[2] = q1;\nendmodule\n";

    #[test]
    fn yosys_netlist_with_escapes_buses_and_constants() {
        let m = parse(MAPPED, "mapped.v").unwrap();
        assert_eq!(m.name, "shift");
        assert_eq!(m.inputs, ["clk", "d"]);
        assert_eq!(m.outputs, ["q1", "q"]);
        assert_eq!(m.instances.len(), 2);
        assert_eq!(m.instances[0].cell, "$_DLATCH_PN0_");
        assert_eq!(m.instances[0].pin("D"), Some(&Signal::Net("stage[2]".into())));
        assert_eq!(m.instances[0].pin("R"), Some(&Signal::Constant(true)));
        assert_eq!(m.instances[1].pins[3], ("Q_N".to_string(), None));
        assert_eq!(m.assigns, [(Signal::Net("stage[2]".into()), Signal::Net("q1".into()))]);
    }

    #[test]
    fn garbled_netlists_fail() {
        let cases = [
            (MAPPED.replace(".CLK(clk)", ".CLK(clk"), "expected ')'"),
            (MAPPED.replace("endmodule\n", ""), "ends inside"),
            (MAPPED.replace(".RESET_B(1'h1)", ".RESET_B(2'h3)"), "not one known bit"),
            (MAPPED.replace("output q1;", "output [1:0] q1;"), "is a bus"),
            (MAPPED.replace("assign stage[2] = q1;", "assign stage[2] = ~q1;"), "unexpected character"),
            (MAPPED.replace("endmodule\n", "endmodule\nmodule other();\n"), "after endmodule"),
            (MAPPED.replace("/* _0_ */", "/* _0_ "), "comment not closed"),
        ];
        for (text, says) in cases {
            let e = parse(&text, "mapped.v").unwrap_err();
            assert!(e.0.contains(says), "{says}: {e}");
        }
    }
}
