#pragma once

#include <initializer_list>
#include <string>

#include <toml++/toml.hpp>

#include "agave/geometry.hpp"

namespace agave {

toml::table parse_toml_file(const std::string& path);

// letters, digits and underscores, starting with a letter
bool is_identifier(const std::string& name);

// a reserved word of IEEE 1800-2017 Annex B, which holds those of IEEE 1364-2005
bool is_verilog_keyword(const std::string& name);

// an identifier that can name a Verilog module or port
bool is_port_name(const std::string& name);

// why a name cannot name a Verilog module or port, or "" where it can
std::string port_name_fault(const std::string& name);

// Reads dotted keys of one table. Every error names the file, the line where
// the value stands, the context and the key.
class Reader {
public:
    Reader(const toml::table& table, std::string path, std::string context = "")
        : table_(table), path_(std::move(path)), context_(std::move(context))
    {
    }

    Coord length(const std::string& key) const;
    Coord length(const std::string& key, Coord least, Coord most) const;
    // why, where given, follows the range in the message
    long count(const std::string& key, long least, long most, const std::string& why = "") const;
    std::string text(const std::string& key) const;
    std::string name(const std::string& key) const;
    // a name that can name a Verilog module or port
    std::string port_name(const std::string& key) const;
    bool has(const std::string& key) const;

    // keys of the table itself, or of one of its inner tables
    void refuse_unknown(std::initializer_list<const char*> known) const;
    void refuse_unknown(const std::string& table, std::initializer_list<const char*> known) const;

    [[noreturn]] void fail(const std::string& key, const std::string& what) const;

private:
    toml::node_view<const toml::node> at(const std::string& key) const;
    double number(const std::string& key) const;

    const toml::table& table_;
    std::string path_;
    std::string context_;
};

}  // namespace agave
