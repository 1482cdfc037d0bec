#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

#include "timing/words.h"

using namespace stackarc;

TEST(Words, EverySpellingReadsBackToItsValue) {
    for (auto type : {TimingType::combinational, TimingType::three_state_enable, TimingType::three_state_disable})
        EXPECT_EQ(find_timing_type(name(type)), type);
    for (auto sense : {TimingSense::positive_unate, TimingSense::negative_unate, TimingSense::non_unate})
        EXPECT_EQ(find_timing_sense(name(sense)), sense);
    for (auto edge : {RiseFall::rise, RiseFall::fall}) EXPECT_EQ(find_rise_fall(name(edge)), edge);
    for (auto form : {ModelForm::single, ModelForm::chain}) EXPECT_EQ(find_model_form(name(form)), form);
    for (auto network : {Network::pulldown, Network::pullup}) EXPECT_EQ(find_network(name(network)), network);
}

TEST(Words, LibertySpellings) {
    EXPECT_EQ(name(TimingType::combinational), "combinational");
    EXPECT_EQ(name(TimingType::three_state_enable), "three_state_enable");
    EXPECT_EQ(name(TimingType::three_state_disable), "three_state_disable");
    EXPECT_EQ(name(TimingSense::positive_unate), "positive_unate");
    EXPECT_EQ(name(TimingSense::negative_unate), "negative_unate");
    EXPECT_EQ(name(TimingSense::non_unate), "non_unate");
    EXPECT_EQ(name(RiseFall::rise), "rise");
    EXPECT_EQ(name(RiseFall::fall), "fall");
    EXPECT_EQ(name(ModelForm::single), "single");
    EXPECT_EQ(name(ModelForm::chain), "chain");
    EXPECT_EQ(name(Network::pulldown), "pulldown");
    EXPECT_EQ(name(Network::pullup), "pullup");
}

// Maps keyed by these values must iterate as they did when keyed by the words
TEST(Words, OrderFollowsSpelling) {
    EXPECT_EQ(name(TimingType::combinational) < name(TimingType::three_state_disable),
              TimingType::combinational < TimingType::three_state_disable);
    EXPECT_EQ(name(TimingType::three_state_disable) < name(TimingType::three_state_enable),
              TimingType::three_state_disable < TimingType::three_state_enable);
    EXPECT_EQ(name(TimingSense::negative_unate) < name(TimingSense::non_unate),
              TimingSense::negative_unate < TimingSense::non_unate);
    EXPECT_EQ(name(TimingSense::non_unate) < name(TimingSense::positive_unate),
              TimingSense::non_unate < TimingSense::positive_unate);
    EXPECT_EQ(name(RiseFall::fall) < name(RiseFall::rise), RiseFall::fall < RiseFall::rise);
    EXPECT_EQ(name(ModelForm::chain) < name(ModelForm::single), ModelForm::chain < ModelForm::single);
    EXPECT_EQ(name(Network::pulldown) < name(Network::pullup), Network::pulldown < Network::pullup);
}

TEST(Words, UnknownOrGarbledWordFails) {
    EXPECT_FALSE(find_timing_type("three_state"));
    EXPECT_FALSE(find_timing_type("Combinational"));
    EXPECT_FALSE(find_timing_sense("positive_unate "));
    EXPECT_FALSE(find_rise_fall(""));
    EXPECT_FALSE(find_model_form("single/1"));
    EXPECT_FALSE(find_network("pull"));

    try {
        timing_type_of("rising_edge", "arc 2 timing_type");
        FAIL() << "no throw";
    } catch (const std::invalid_argument& error) {
        EXPECT_EQ(std::string(error.what()),
                  "arc 2 timing_type 'rising_edge' is not combinational, three_state_disable or three_state_enable");
    }
    EXPECT_THROW(timing_sense_of("unate", "sense"), std::invalid_argument);
    EXPECT_THROW(rise_fall_of("up", "edge"), std::invalid_argument);
    EXPECT_THROW(model_form_of("chain/2+", "form"), std::invalid_argument);
    EXPECT_THROW(network_of("pulldown\n", "network"), std::invalid_argument);
    EXPECT_EQ(rise_fall_of("fall", "edge"), RiseFall::fall);
}

TEST(Words, OppositeEdge) {
    EXPECT_EQ(opposite(RiseFall::rise), RiseFall::fall);
    EXPECT_EQ(opposite(RiseFall::fall), RiseFall::rise);
    EXPECT_EQ(rise_fall(true), RiseFall::rise);
    EXPECT_EQ(rise_fall(false), RiseFall::fall);
}
